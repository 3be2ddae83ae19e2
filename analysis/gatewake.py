import os
import sys

import numpy as np

from analysis.measure import MeasureError, crossings, figure, read_wrdata, value_at

OFFSETS_PS = (-10, 0, 10)
BIAS_WAIT = 14
BUFFER_WAIT = 25
FAST_WAIT = 12
SETTLE_WAIT = 4
CHANNELS = 8
SWITCHES = [f"v(sw{channel})" for channel in range(CHANNELS)]
CONTROLS = ["v(pre)", "v(en_bias)", "v(en_buf)", "v(fast)", "v(ready)"]
COLUMNS = ["v(clk)", "v(pd)", "v(sel0)", "v(sel1)", "v(sel2)"] + SWITCHES + CONTROLS
OUTPUTS = SWITCHES + CONTROLS
LOW = 0.1
HIGH = 0.9
OFFSET_TOLERANCE = 2e-12
# an output edge is charged to the last clock edge before it, if that edge is this recent
MAX_DELAY = 10e-9


def clock_edges(time, clock, vdd):
    """Rising and falling clock edges in time order; the list index counts half cycles."""
    edges = [(when, True) for when in crossings(time, clock, vdd / 2, "rise")]
    edges += [(when, False) for when in crossings(time, clock, vdd / 2, "fall")]
    return sorted(edges)


def transitions(time, signal, vdd, start, stop):
    """Full-swing edges of a logic output between start and stop, as (time at vdd/2, rising).

    Every edge must pass 10%, 50% and 90% of the rail in order; anything else is a glitch and gives None.
    """
    events = []
    for level in (LOW, 0.5, HIGH):
        for direction in ("rise", "fall"):
            events += [(when, level, direction) for when in crossings(time, signal, level * vdd, direction)
                       if start < when < stop]
    events.sort()
    result = []
    for index in range(0, len(events), 3):
        group = events[index:index + 3]
        direction = group[0][2]
        order = [LOW, 0.5, HIGH] if direction == "rise" else [HIGH, 0.5, LOW]
        if len(group) < 3 or any(event[2] != direction for event in group) or [event[1] for event in group] != order:
            return None
        result.append((group[1][0], direction == "rise"))
    return result


def edge_index(edges, when, rising):
    """Half-cycle index of the clock edge that an output edge at when follows, or None."""
    before = [index for index, (edge, _) in enumerate(edges) if edge <= when]
    if not before:
        return None
    index = before[-1]
    edge, kind = edges[index]
    if when - edge > MAX_DELAY or kind != rising:
        return None
    return index


def check_wake(time, columns, edges, vdd, release, stop):
    """Problems of one wake-up between the release of pd and the next power-down, and the bias latency.

    The synchroniser takes the release at the clock edge nearest to it or at the next one, so en_bias
    rises 2 or 3 cycles after that edge.
    """
    problems = []
    rising = [index for index, (edge, kind) in enumerate(edges) if kind]
    nearest = min(rising, key=lambda index: abs(edges[index][0] - release))

    found = {}
    for name in OUTPUTS:
        if value_at(time, columns[name], release) > LOW * vdd:
            problems.append(f"{name} not cleared at the release")
        found[name] = transitions(time, columns[name], vdd, release, stop)
        if found[name] is None:
            problems.append(f"{name} glitches")
    if problems:
        return problems, None

    channel = sum(1 << bit for bit in range(3) if value_at(time, columns[f"v(sel{bit})"], release) > vdd / 2)
    expected = {name: [True] for name in ("v(en_bias)", "v(en_buf)", "v(ready)")}
    expected["v(pre)"] = [True, False]
    expected["v(fast)"] = [True, False]
    for index, name in enumerate(SWITCHES):
        expected[name] = [True] if index == channel else []
    for name, directions in expected.items():
        if [rising for _, rising in found[name]] != directions:
            problems.append(f"{name} makes {len(found[name])} edges, expected {len(directions)}")
    if problems:
        return problems, None

    def half_cycle(name, number, rising):
        index = edge_index(edges, found[name][number][0], rising)
        if index is None:
            problems.append(f"{name} edge {number + 1} follows no {'rising' if rising else 'falling'} clock edge")
        return index

    bias = half_cycle("v(en_bias)", 0, True)
    buffer = half_cycle("v(en_buf)", 0, True)
    fast_on = half_cycle("v(fast)", 0, True)
    fast_off = half_cycle("v(fast)", 1, True)
    pre_on = half_cycle("v(pre)", 0, False)
    pre_off = half_cycle("v(pre)", 1, False)
    connect = half_cycle(SWITCHES[channel], 0, True)
    ready = half_cycle("v(ready)", 0, True)
    if problems:
        return problems, None

    latency = (bias - nearest) / 2
    steps = [
        ("en_bias after the clock edge nearest the release", latency, (2, 3)),
        ("en_buf after en_bias", (buffer - bias) / 2, (BIAS_WAIT,)),
        ("fast after en_buf", (fast_on - buffer) / 2, (0,)),
        ("fast falling after en_buf", (fast_off - buffer) / 2, (FAST_WAIT,)),
        ("pre after en_buf", (pre_on - buffer) / 2, (0.5,)),
        ("pre falling after en_buf", (pre_off - buffer) / 2, (BUFFER_WAIT + 1.5,)),
        ("connect after pre falls", (connect - pre_off) / 2, (0.5,)),
        ("ready after connect", (ready - connect) / 2, (SETTLE_WAIT,)),
    ]
    for what, cycles, allowed in steps:
        if cycles not in allowed:
            problems.append(f"{what} {cycles:g} cycles, expected {' or '.join(f'{value:g}' for value in allowed)}")

    window = (time > release) & (time < stop)
    switch_on = np.max([columns[name] for name in SWITCHES], axis=0) > LOW * vdd
    if np.any(window & switch_on & (columns["v(pre)"] > LOW * vdd)):
        problems.append("a switch on with pre")
    return problems, latency


def wakes(time, columns, offsets=OFFSETS_PS):
    vdd = float(np.max(columns["v(pd)"]))
    if not vdd > 0:
        raise MeasureError("pd never rises")
    releases = crossings(time, columns["v(pd)"], vdd / 2, "fall")
    sleeps = crossings(time, columns["v(pd)"], vdd / 2, "rise")
    if len(releases) != len(offsets):
        raise MeasureError(f"{len(releases)} releases of pd, expected {len(offsets)}")
    edges = clock_edges(time, columns["v(clk)"], vdd)
    rising = np.array([edge for edge, kind in edges if kind])
    if len(rising) == 0:
        raise MeasureError("the clock never rises")
    results = []
    for release, offset in zip(releases, offsets):
        nearest = rising[np.argmin(np.abs(rising - release))]
        if abs(release - nearest - offset * 1e-12) > OFFSET_TOLERANCE:
            raise MeasureError(f"pd released {(release - nearest) * 1e12:.1f} ps from the clock edge, expected {offset} ps")
        later = [when for when in sleeps if when > release]
        if not later:
            raise MeasureError(f"the wake-up at {offset} ps runs past the end of the record")
        results.append((offset,) + check_wake(time, columns, edges, vdd, release, later[0]))
    return results


def run_offsets():
    """The release offset that the row gives this run, which holds one wake-up, or all three for one record."""
    value = os.environ.get("SIGNOFF_PD_OFFSET_PS")
    if value is None:
        return OFFSETS_PS
    try:
        offset = float(value)
    except ValueError:
        raise MeasureError(f"pd_offset_ps = {value!r} is not a number") from None
    if offset not in OFFSETS_PS:
        raise MeasureError(f"pd_offset_ps = {value} is none of {OFFSETS_PS}")
    return (int(offset),)


def main(folder):
    time, columns = read_wrdata(os.path.join(folder, "gatewake.txt"), COLUMNS)
    results = wakes(time, columns, run_offsets())
    failures = 0
    latencies = []
    for offset, problems, latency in results:
        if problems:
            failures += 1
            print(f"wake-up at {offset:+d} ps: " + "; ".join(problems))
        else:
            latencies.append(latency)
            print(f"wake-up at {offset:+d} ps: en_bias {latency:g} cycles after the nearest clock edge, in order")
    figure("wake_failures", failures)
    if latencies:
        figure("bias_latency_min_cycles", min(latencies))
        figure("bias_latency_max_cycles", max(latencies))


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except MeasureError as error:
        sys.exit(f"gatewake: {error}")
