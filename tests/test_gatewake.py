import numpy as np
import pytest

from analysis import gatewake
from analysis.measure import MeasureError

VDD = 1.8
PERIOD = 62.5e-9
EDGE = 0.2e-9
DELAY = 0.5e-9
WAKE_CYCLES = 80
AWAKE_CYCLES = 76


def rising_edge(cycle):
    """Time at which the clock's rising edge of a cycle crosses vdd/2."""
    return 31.35e-9 + cycle * PERIOD


def ramp(points, when, level):
    """Append an edge of EDGE centred on when, from the level before it to level."""
    points.append((when - EDGE / 2, points[-1][1]))
    points.append((when + EDGE / 2, level))


def wave(start_level, edges):
    points = [(0.0, start_level)]
    for when, level in sorted(edges):
        ramp(points, when, level)
    return points


def record(latencies=None, change=None):
    """Seven clean wake-ups of the sequencer, with change(wake, events) free to spoil one."""
    latencies = latencies or [2 if offset < 0 else 3 for offset in gatewake.OFFSETS_PS]
    stop = rising_edge(WAKE_CYCLES * len(gatewake.OFFSETS_PS) + 10)
    clock = [(0.0, 0.0)]
    for cycle in range(int(stop / PERIOD) + 1):
        ramp(clock, rising_edge(cycle), VDD)
        ramp(clock, rising_edge(cycle) + PERIOD / 2, 0.0)
    edges = {name: [] for name in gatewake.COLUMNS if name != "v(clk)"}
    for wake, offset in enumerate(gatewake.OFFSETS_PS):
        edge = 4 + WAKE_CYCLES * wake
        release = rising_edge(edge) + offset * 1e-12
        channel = wake + 1
        bias = rising_edge(edge + latencies[wake])
        buffer = bias + gatewake.BIAS_WAIT * PERIOD
        pre_off = buffer + (gatewake.BUFFER_WAIT + 1.5) * PERIOD
        connect = pre_off + PERIOD / 2
        events = {
            "v(en_bias)": [(bias + DELAY, VDD)],
            "v(en_buf)": [(buffer + DELAY, VDD)],
            "v(fast)": [(buffer + DELAY, VDD), (buffer + gatewake.FAST_WAIT * PERIOD + DELAY, 0.0)],
            "v(pre)": [(buffer + PERIOD / 2 + DELAY, VDD), (pre_off + DELAY, 0.0)],
            f"v(sw{channel})": [(connect + DELAY, VDD)],
            "v(ready)": [(connect + gatewake.SETTLE_WAIT * PERIOD + DELAY, VDD)],
        }
        if change:
            change(wake, events)
        sleep = release + AWAKE_CYCLES * PERIOD
        edges["v(pd)"] += [(release, 0.0), (sleep, VDD)]
        for bit in range(3):
            level = VDD if channel >> bit & 1 else 0.0
            edges[f"v(sel{bit})"].append((release - 150e-9, level))
        for name, changes in events.items():
            edges[name] += changes
            if any(level > 0 for _, level in changes[-1:]):
                edges[name].append((sleep + DELAY, 0.0))
    waves = {"v(clk)": clock}
    for name, changes in edges.items():
        waves[name] = wave(VDD if name == "v(pd)" else 0.0, changes)
    time = np.unique(np.concatenate([[when for when, _ in points] for points in waves.values()] + [[stop]]))
    time = time[(time >= 0) & (time <= stop)]
    columns = {}
    for name, points in waves.items():
        times, levels = zip(*points)
        columns[name] = np.interp(time, times, levels)
    return time, columns


def write(path, time, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + gatewake.COLUMNS) + "\n")
        for row in zip(time, *(columns[name] for name in gatewake.COLUMNS)):
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")


def failures(time, columns):
    return sum(bool(problems) for _, problems, _ in gatewake.wakes(time, columns))


def test_clean_wakes_pass_with_either_latency():
    time, columns = record(latencies=[2, 3, 2])
    results = gatewake.wakes(time, columns)
    assert [problems for _, problems, _ in results] == [[]] * 3
    assert [latency for _, _, latency in results] == [2, 3, 2]


def test_main_prints_no_failures(tmp_path, capsys):
    write(tmp_path / "gatewake.txt", *record())
    gatewake.main(str(tmp_path))
    output = capsys.readouterr().out
    assert "wake_failures = 0\n" in output
    assert "bias_latency_min_cycles = 2\n" in output
    assert "bias_latency_max_cycles = 3\n" in output


def test_missing_edge_fails_one_wake():
    def drop_buffer(wake, events):
        if wake == 1:
            events["v(en_buf)"] = []
    assert failures(*record(change=drop_buffer)) == 1


def test_bias_wait_one_cycle_long_fails():
    def late_buffer(wake, events):
        if wake == 0:
            when, level = events["v(en_buf)"][0]
            events["v(en_buf)"] = [(when + PERIOD, level)]
    assert failures(*record(change=late_buffer)) == 1


def test_fast_start_one_cycle_short_or_long_fails():
    def window(cycles):
        def change(wake, events):
            if wake == 1:
                on, off = events["v(fast)"]
                events["v(fast)"] = [on, (off[0] + cycles * PERIOD, 0.0)]
        return change
    assert failures(*record(change=window(-1))) == 1
    assert failures(*record(change=window(1))) == 1


def test_fast_start_late_or_missing_fails():
    def late(wake, events):
        if wake == 0:
            (on, high), off = events["v(fast)"]
            events["v(fast)"] = [(on + PERIOD, high), off]

    def missing(wake, events):
        if wake == 2:
            events["v(fast)"] = []
    assert failures(*record(change=late)) == 1
    assert failures(*record(change=missing)) == 1


def test_fast_left_on_fails():
    def stuck(wake, events):
        if wake == 1:
            events["v(fast)"] = events["v(fast)"][:1]
    time, columns = record(change=stuck)
    results = gatewake.wakes(time, columns)
    assert [bool(problems) for _, problems, _ in results] == [False, True, False]
    assert "v(fast) makes 1 edges, expected 2" in results[1][1]


def test_record_without_fast_fails(tmp_path):
    time, columns = record()
    names = [name for name in gatewake.COLUMNS if name != "v(fast)"]
    with open(tmp_path / "gatewake.txt", "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in zip(time, *(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")
    with pytest.raises(MeasureError):
        gatewake.main(str(tmp_path))


def test_latency_of_one_or_four_cycles_fails():
    assert failures(*record(latencies=[2, 4, 3])) == 1
    assert failures(*record(latencies=[2, 3, 1])) == 1


def test_runt_on_an_idle_switch_fails():
    def runt(wake, events):
        if wake == 1:
            when = events["v(en_buf)"][0][0] + 10e-9
            events["v(sw0)"] = [(when, 0.5 * VDD), (when + 1e-9, 0.0)]
    time, columns = record(change=runt)
    results = gatewake.wakes(time, columns)
    assert [bool(problems) for _, problems, _ in results] == [False, True, False]
    assert "v(sw0) glitches" in results[1][1]


def test_switch_with_pre_fails():
    def overlap(wake, events):
        if wake == 2:
            pre_off = events["v(pre)"][1][0]
            channel = next(name for name in events if name.startswith("v(sw"))
            events[channel] = [(pre_off - PERIOD / 2, VDD)]
    assert failures(*record(change=overlap)) == 1


def test_wrong_channel_fails():
    def swap(wake, events):
        if wake == 0:
            events["v(sw4)"] = events.pop("v(sw1)")
    assert failures(*record(change=swap)) == 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        gatewake.main(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    time, columns = record()
    write(tmp_path / "gatewake.txt", time, columns)
    lines = (tmp_path / "gatewake.txt").read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "gatewake.txt").write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        gatewake.main(str(tmp_path))


def test_offsets_must_match_the_deck():
    time, columns = record()
    late = time + 5e-12
    columns["v(pd)"] = np.interp(time, late, columns["v(pd)"])
    with pytest.raises(MeasureError):
        gatewake.wakes(time, columns)


def one_wake(wake):
    """The record cut down to one wake-up, as a run of the row at one offset holds."""
    time, columns = record()
    keep = (time >= rising_edge(WAKE_CYCLES * wake + 2)) & (time <= rising_edge(WAKE_CYCLES * wake + 82))
    return time[keep], {name: column[keep] for name, column in columns.items()}


def test_one_wake_takes_its_offset_from_the_row(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_PD_OFFSET_PS", "10")
    write(tmp_path / "gatewake.txt", *one_wake(2))
    gatewake.main(str(tmp_path))
    output = capsys.readouterr().out
    assert "wake-up at +10 ps" in output
    assert "wake_failures = 0\n" in output
    assert "bias_latency_min_cycles = 3\n" in output


@pytest.mark.parametrize("offset", ["10", "5", "ten"])
def test_row_offset_must_match_the_record(tmp_path, monkeypatch, offset):
    monkeypatch.setenv("SIGNOFF_PD_OFFSET_PS", offset)
    write(tmp_path / "gatewake.txt", *one_wake(0))
    with pytest.raises(MeasureError):
        gatewake.main(str(tmp_path))


def test_one_wake_without_a_row_offset_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_PD_OFFSET_PS", raising=False)
    write(tmp_path / "gatewake.txt", *one_wake(1))
    with pytest.raises(MeasureError):
        gatewake.main(str(tmp_path))
