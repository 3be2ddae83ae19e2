import json
import math
import os
import re
import subprocess

import numpy as np

from analysis.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = os.path.join(ROOT, "build", "channel.osdi")
CLOCK = 62.5e-9
EDGE = 0.2e-9
LOAD = 2e-12
SOURCE = 10e3
LEVELS = (0.25, 0.5, 0.75)
NOISE_STEP = 250e-9


class Corner:
    """The corner that signoff passes to a command bench."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = environ["SIGNOFF_DIR"]
        except (KeyError, ValueError) as error:
            raise MeasureError(f"not run by signoff: {error}") from None
        seed = environ.get("SIGNOFF_SEED", "")
        self.seed = int(seed) if seed.strip() else 1
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise MeasureError(f"{path}: no such file")


def inline(path, root=ROOT):
    """Text of a deck or include file with its .include lines expanded and $ROOT set."""
    lines = []
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
            if match:
                name = match.group(1).strip("\"'")
                lines.append(inline(name if os.path.isabs(name) else os.path.join(root, name), root))
            else:
                lines.append(line.replace("$ROOT", root))
    return "".join(lines)


def transistor_deck(path, corner):
    """A project deck with the corner's models and cells after its title line."""
    title, _, body = inline(path).partition("\n")
    return f"{title}\n.include {corner.header}\n.include {corner.netlist}\n{body}"


def run(deck, name, folder):
    """Run one ngspice deck in folder and return what it printed."""
    deck_path = os.path.join(folder, f"{name}.sp")
    log_path = os.path.join(folder, f"{name}.log")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", deck_path], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    with open(log_path) as handle:
        text = handle.read()
    if status != 0:
        raise MeasureError(f"{name}: ngspice exit status {status}, see {log_path}")
    for line in text.splitlines():
        if re.match(r"\s*error\b", line, re.IGNORECASE) or "simulation interrupted" in line.lower():
            raise MeasureError(f"{name}: {line.strip()}")
    return text


def block_lines(text, key):
    """Fields of every line that starts with 'block KEY', as floats after each name."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] != ["block", key]:
            continue
        values = {}
        name = key
        for field in fields[2:]:
            try:
                value = float(field)
            except ValueError:
                name = field
                continue
            if name in values or not math.isfinite(value):
                raise MeasureError(f"unparsed block line: {line.strip()}")
            values[name] = value
        rows.append(values)
    if not rows:
        raise MeasureError(f"no block line {key!r} in the output")
    return rows


def fit_switch(levels, resistances, vdd):
    """Gain factor and threshold of a switch whose conductance falls linearly with its level."""
    if len(levels) < 2 or len(levels) != len(resistances) or min(resistances) <= 0:
        raise MeasureError("a switch fit needs two or more positive resistances")
    slope, intercept = np.polyfit(levels, [1 / value for value in resistances], 1)
    if slope >= 0:
        raise MeasureError("switch conductance does not fall with its level")
    k = -slope
    return {"k": float(k), "vt": float(vdd - intercept / k)}


def fit_capacitance(levels, values):
    """Capacitance at mid-range and its slope in F/V, from values at the ends and the middle."""
    if list(levels) != list(LEVELS) or len(values) != 3:
        raise MeasureError(f"capacitances expected at {LEVELS}")
    return float(values[1]), float((values[2] - values[0]) / (levels[2] - levels[0]))


def fit_poles(ugf, phase, r_out, load=LOAD):
    """First-stage unity-gain frequency and second pole that give the loop's crossing and phase.

    The output stage's own pole with the load is kept apart; the second pole takes the rest of
    the phase lag beyond 90 degrees.
    """
    if not (ugf > 0 and r_out > 0 and -180 < phase < -90):
        raise MeasureError(f"loop crossing {ugf:g} Hz at {phase:g} degrees cannot be fitted")
    output_pole = 1 / (2 * math.pi * r_out * load)
    rest = -phase - 90 - math.degrees(math.atan(ugf / output_pole))
    second = ugf / math.tan(math.radians(rest)) if rest > 0.01 else 1e12
    first = ugf * abs((1 + 1j * ugf / second) * (1 + 1j * ugf / output_pole))
    return first, second


def block_runs(corner):
    """Simulate the switch, pad, mux and buffer at the corner and fit the model's parameters."""
    switch_text = run(transistor_deck(os.path.join(ROOT, "model", "switch.sp"), corner), "blocks_switch", corner.folder)
    rows = block_lines(switch_text, "level")
    levels = [row["level"] for row in rows]
    pick = lambda name: [row[name] for row in rows]
    c_pin, c_pin_slope = fit_capacitance(levels, pick("cpin"))
    channel, channel_slope = fit_capacitance(levels, pick("cchannel"))
    c_mux, _ = fit_capacitance(levels, pick("cmux"))

    buffer_text = run(transistor_deck(os.path.join(ROOT, "model", "buffer.sp"), corner), "blocks_buffer", corner.folder)
    loop = block_lines(buffer_text, "loop")[0]
    inputs = block_lines(buffer_text, "input")[0]
    if block_lines(buffer_text, "bias")[0]["current"] < 1:
        raise MeasureError("the buffer's operating point has no bias")
    r_out = block_lines(buffer_text, "output")[0]["resistance"]
    offset = block_lines(buffer_text, "offset")[0]["voltage"]
    slew = block_lines(run(transistor_deck(os.path.join(ROOT, "model", "slew.sp"), corner), "blocks_slew",
                           corner.folder), "slew")[0]
    ugf, second = fit_poles(loop["ugf"], loop["phase"], r_out)

    return {
        "corner": corner.name,
        "vdd": corner.vdd,
        "pad": {
            "r_source": SOURCE,
            "r_series": float(np.mean(pick("rpad"))),
            "c_pin": c_pin,
            "c_pin_slope": c_pin_slope,
            "c_core": channel - c_pin,
            "c_core_slope": channel_slope - c_pin_slope,
        },
        "switch": fit_switch(levels, pick("ron"), corner.vdd),
        "precharge": fit_switch(levels, pick("rpre"), corner.vdd),
        "mux": {"c_mux": c_mux},
        "buffer": {
            "ugf": ugf,
            "gain": loop["gain"],
            "f2": second,
            "slew_up": slew["up"],
            "slew_down": slew["down"],
            "offset": offset,
            "r_out": r_out,
            "c_input": inputs["follow"],
            "c_gate": 2 * (inputs["held"] - inputs["follow"]),
        },
        "measured": {
            "ron_ohm": pick("ron"),
            "loop_ugf_hz": loop["ugf"],
            "phase_margin_deg": 180 + loop["phase"],
        },
    }


def noise_figure(corner):
    """Output noise on the sampling capacitor from the noise bench's .noise run, in volts rms."""
    from analysis.noise import read_noise

    text = run(transistor_deck(os.path.join(ROOT, "benches", "noise.sp"), corner), "noise", corner.folder)
    return read_noise(text) * 1e-6


def write_params(path, params):
    with open(path, "w") as handle:
        json.dump(params, handle, indent=2, sort_keys=True)
        handle.write("\n")


def read_params(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        try:
            params = json.load(handle)
        except json.JSONDecodeError as error:
            raise MeasureError(f"{path}: {error}") from None
    for group in ("pad", "switch", "precharge", "mux", "buffer"):
        if group not in params:
            raise MeasureError(f"{path}: no {group} parameters")
    if "noise" not in params:
        raise MeasureError(f"{path}: no noise estimate")
    return params


def pwl(points):
    """A pwl source over (time, value) corners, a few corners a line."""
    pieces = [f"{time:.6e} {value:.9g}" for time, value in points]
    lines = ["pwl("]
    for start in range(0, len(pieces), 8):
        lines.append("+ " + " ".join(pieces[start:start + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def levels_in_time(initial, events, high):
    """Corners of a logic control that starts at initial (0 or 1) and toggles at each event time."""
    points = [(0.0, initial * high)]
    level = initial
    for when in sorted(events):
        points.append((when, level * high))
        level = 1 - level
        points.append((when + EDGE, level * high))
    return points


class Schedule:
    """Switch and precharge edges of the sequencer for a list of connected channels.

    The first channel connects as after wake-up, with the precharge on from the start. Each
    later change starts at its rising clock edge n: the old switch opens at n, the precharge
    runs from n + 0.5 to n + 1.5 cycles and the new switch closes at n + 2.
    """

    def __init__(self, channels, edges):
        if len(channels) != len(edges) + 1 or not channels:
            raise MeasureError("a schedule needs one change edge for each channel after the first")
        if any(later <= earlier + 2 for earlier, later in zip([0] + edges, edges)):
            raise MeasureError("change edges must be more than two cycles apart")
        if any(old == new for old, new in zip(channels, channels[1:])):
            raise MeasureError("a change must select another channel")
        self.channels = channels
        self.switch_events = {channel: [] for channel in set(channels)}
        self.precharge_events = [1.5 * CLOCK]
        self.connects = [2 * CLOCK]
        self.switch_events[channels[0]].append(2 * CLOCK)
        for old, new, edge in zip(channels, channels[1:], edges):
            self.switch_events[old].append(edge * CLOCK)
            self.precharge_events += [(edge + 0.5) * CLOCK, (edge + 1.5) * CLOCK]
            self.switch_events[new].append((edge + 2) * CLOCK)
            self.connects.append((edge + 2) * CLOCK)

    def sources(self, vdd, count):
        lines = [f"vpre pre 0 {pwl(levels_in_time(1, self.precharge_events, vdd))}"]
        for channel in range(count):
            events = self.switch_events.get(channel, [])
            lines.append(f"vsw{channel} sw{channel} 0 {pwl(levels_in_time(0, events, vdd))}")
        return "\n".join(lines)


def model_netlist(params, count):
    """The channel model: count inputs, the precharge switch, the buffer and its 2 pF load."""

    def card(name, kind, values):
        return f".model {name} {kind} " + " ".join(f"{key}={value:.6g}" for key, value in sorted(values.items()))

    pad = params["pad"]
    lines = [
        ".control",
        f"pre_osdi {OSDI}",
        ".endc",
        card("pad", "channel_pad", pad),
        card("switch", "channel_switch", params["switch"]),
        card("precharge", "channel_switch", params["precharge"]),
        card("buffer", "channel_buffer", params["buffer"]),
        "vprelevel prelevel 0 0.5",
        "rpre prelevel vpre 1k",
        "cpre vpre 0 10p",
        "nprecharge vpre muxo pre precharge",
        f"cmux muxo 0 {params['mux']['c_mux']:.6g}",
        "nbuffer muxo out noise buffer",
        f"cload out 0 {LOAD:g}",
    ]
    for channel in range(count):
        lines.append(f"npad{channel} src{channel} core{channel} pad")
        lines.append(f"nswitch{channel} core{channel} muxo sw{channel} switch")
    return "\n".join(lines)


def noise_source(sigma, end, seed, phase=0.0):
    """Seeded noise at the buffer's input, a new Gaussian level every NOISE_STEP."""
    if sigma < 0 or not math.isfinite(sigma):
        raise MeasureError(f"noise of {sigma:g} V rms")
    if sigma == 0:
        return "vnoise noise 0 0"
    count = int(math.ceil((end - phase) / NOISE_STEP)) + 2
    values = np.random.default_rng(seed).normal(0.0, sigma, count)
    points = [(0.0, values[0])]
    for index in range(1, count):
        when = phase + index * NOISE_STEP
        points += [(when, values[index - 1]), (when + EDGE, values[index])]
    return f"vnoise noise 0 {pwl(points)}"


def change_deck(params, vdd):
    """Full-range change of the model both ways, as the settle bench: channel 0 to 1 and back."""
    schedule = Schedule([0, 1, 0], [16, 56])
    end = schedule.connects[-1] + 2.2e-6
    return "\n".join([
        "channel model: full-range change both ways",
        model_netlist(params, 2),
        "vsrc0 src0 0 0.25",
        "vsrc1 src1 0 0.75",
        schedule.sources(vdd, 2),
        noise_source(0.0, end, 1),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.1n {end:.6e}",
        "wrdata model_settle.txt v(out) v(sw0) v(sw1)",
        ".endc",
        ".end",
        "",
    ])
