import json
import math
import os
import re
import subprocess

import numpy as np

from analysis.measure import MeasureError, read_wrdata, value_at
from analysis.noise import read_noise

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OSDI = os.path.join(ROOT, "build", "channel.osdi")
CLOCK = 62.5e-9
EDGE = 0.2e-9
LOAD = 2e-12
SOURCE = 10e3
LEVELS = (0.25, 0.5, 0.75)
STEP_TIME = 200.1e-9
STEP_FINAL = 990e-9
STEP_WINDOW = 400e-9
STEP_EDGE = 0.2e-9
CHANGE_STEPS = ((5200.1e-9, 0.5, 0.75), (7200.1e-9, 0.5, 0.25))
CHANGE_WINDOW = 300e-9
INTEGRATION_STEP = 0.25e-9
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
    folder = os.path.abspath(folder)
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
        lowered = line.lower()
        if re.match(r"\s*error\b", lowered) or "simulation interrupted" in lowered or "simulation(s) aborted" in lowered:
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


def fit_charge(levels, charges, vdd):
    """Capacitance and threshold of a charge that falls linearly with the level, c * (vdd - level - v)."""
    if len(levels) < 2 or len(levels) != len(charges):
        raise MeasureError("a charge fit needs two or more levels")
    slope, intercept = np.polyfit(levels, charges, 1)
    if slope >= 0:
        raise MeasureError("switch charge does not fall with its level")
    c = -slope
    return {"c": float(c), "v": float(vdd - intercept / c)}


def grid_minimum(cost, grid, name, unit):
    """Minimum of cost over a logarithmic grid, refined by golden section between the best point's neighbours.

    A minimum at the grid's edge is refused.
    """
    index = int(np.argmin([cost(value) for value in grid]))
    if index in (0, len(grid) - 1):
        raise MeasureError(f"{name} fits only at the edge of the search, {grid[index]:.3g} {unit}")
    low, high = math.log(grid[index - 1]), math.log(grid[index + 1])
    for _ in range(60):
        first, second = low + 0.382 * (high - low), low + 0.618 * (high - low)
        if cost(math.exp(first)) < cost(math.exp(second)):
            high = second
        else:
            low = first
    return math.exp(0.5 * (low + high))


def pair_overdrive(errors, v_ov):
    """Overdrive of the half on the held input of a square-law pair, in units of v_ov, as the other moves.

    errors are the moving input less the held one. Both halves conduct within sqrt(2) v_ov of balance,
    where their overdrives a (moving) and b (held) keep a^2 + b^2 = 2 and a - b = -error / v_ov.
    """
    u = np.asarray(errors, dtype=float) / v_ov
    both = (u + np.sqrt(np.clip(4 - u * u, 0, None))) / 2
    return np.where(u > math.sqrt(2), math.sqrt(2), np.where(u < -math.sqrt(2), math.sqrt(2) + u, both))


def fit_overdrive(errors, sources):
    """Balanced overdrive of the input pair from its common source against the held gate, swept about it.

    sources are the source's level above the held gate at each error (moving gate less held gate); the
    fit is a square-law pair, v_ov * (pair_overdrive - 1), with the level at balance free. Returns v_ov
    and the rms of the fit in volts.
    """
    errors, sources = np.asarray(errors, dtype=float), np.asarray(sources, dtype=float)
    if len(errors) < 5 or len(errors) != len(sources) or not np.all(np.isfinite(sources)):
        raise MeasureError("the pair's source needs five or more finite levels")
    if not (errors.min() < 0 < errors.max()):
        raise MeasureError("the pair's source must be swept on both sides of balance")

    def rms(v_ov):
        shape = v_ov * (pair_overdrive(errors, v_ov) - 1)
        return float(np.sqrt(np.mean((shape + np.mean(sources - shape) - sources) ** 2)))

    v_ov = grid_minimum(rms, np.geomspace(5e-3, 0.5, 401), "the pair's overdrive", "V")
    error = rms(v_ov)
    if not error < 0.05 * v_ov:
        raise MeasureError(f"a square-law pair fits the pair's source only to {error * 1e3:.3g} mV rms")
    return v_ov, error


def tail_response(frequencies, static, coupling, tau_bias, tau_tail):
    """The pair's source against the mean of its gates, as a fraction of its own motion, following.

    The tail lags its gates by tau_tail, and the part of the source's swing that the bias line, of time
    constant tau_bias, has not yet followed changes the tail current, which moves the source against that
    part by coupling times it; static is the source's own dependence on its level, which the following
    input capacitance already holds.
    """
    s = 2j * math.pi * np.asarray(frequencies, dtype=float)
    return static - coupling * s * tau_bias / (1 + s * tau_bias) - s * tau_tail


def fit_tail(frequencies, values):
    """tau_tail, bias_coupling and tau_bias of the pair's source, by least squares on its ac response.

    values are complex fractions (tail less the mean of the gates, over tail) at each frequency. For each
    tau_bias on a grid the rest is linear; the best is refined by golden section. Returns the fit and its
    rms, which must be under a tenth of the coupling.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    values = np.asarray(values, dtype=complex)
    if len(frequencies) < 8 or len(frequencies) != len(values) or not np.all(np.isfinite(values)):
        raise MeasureError("the pair's source needs eight or more finite ac points")
    if frequencies.max() < 100 * frequencies.min():
        raise MeasureError("the pair's source must be measured over two decades or more")
    s = 2j * math.pi * frequencies

    def solve(tau_bias):
        columns = np.column_stack([np.ones_like(s), -s * tau_bias / (1 + s * tau_bias), -s])
        matrix = np.vstack([columns.real, columns.imag])
        target = np.concatenate([values.real, values.imag])
        solution = np.linalg.lstsq(matrix, target, rcond=None)[0]
        return solution, float(np.sqrt(np.mean((matrix @ solution - target) ** 2)))

    tau_bias = grid_minimum(lambda value: solve(value)[1],
                            np.geomspace(0.1 / frequencies.max(), 10 / frequencies.min(), 241),
                            "the bias line's time constant", "s")
    (static, coupling, tau_tail), rms = solve(tau_bias)
    if not (coupling > 0 and tau_tail > 0):
        raise MeasureError(f"the pair's source gives a coupling of {coupling:.3g} and a lag of {tau_tail:.3g} s")
    if not rms < 0.1 * coupling:
        raise MeasureError(f"the pair's source is fitted only to {rms:.3g}, against a coupling of {coupling:.3g}")
    return {"tau_tail": float(tau_tail), "bias_coupling": float(coupling), "tau_bias": float(tau_bias),
            "static": float(static)}, rms


def fit_capacitance(levels, values):
    """Capacitance at mid-range and its slope in F/V, from values at the ends and the middle."""
    if list(levels) != list(LEVELS) or len(values) != 3:
        raise MeasureError(f"capacitances expected at {LEVELS}")
    return float(values[1]), float((values[2] - values[0]) / (levels[2] - levels[0]))


def follower_response(values, times, gain, r_out, load=LOAD):
    """Unit-step response of the model's follower, linearised, at times after the step.

    values are the first stage's unity-gain frequency, the zero of the compensation path and
    the second and third poles; the output stage's pole with the load comes from r_out.
    """
    ugf, zero, second, third = values
    omega = 2 * math.pi * ugf
    tau = 1 / (2 * math.pi * zero)
    second, third = 2 * math.pi * second, 2 * math.pi * third
    output = 1 / (r_out * load)
    matrix = np.array([
        [-omega / gain, 0.0, 0.0, -omega],
        [second * (1 - tau * omega / gain), -second, 0.0, -second * tau * omega],
        [0.0, third, -third, 0.0],
        [0.0, 0.0, output, -output],
    ])
    drive = np.array([omega, second * tau * omega, 0.0, 0.0])
    final = -np.linalg.solve(matrix, drive)
    eigenvalues, vectors = np.linalg.eig(matrix)
    weights = np.linalg.solve(vectors, -final)
    states = (vectors[None, :, :] * np.exp(np.outer(times, eigenvalues))[:, None, :]) @ weights
    return (final[3] + states[:, 3].real) / final[3]


def loop_crossing(values, gain, r_out, load=LOAD):
    """Unity-gain frequency and phase margin of the model's own loop."""
    ugf, zero, second, third = values
    frequency = np.logspace(3, 10, 14001)
    s = 2j * math.pi * frequency
    loop = (gain / (1 + s * gain / (2 * math.pi * ugf)) * (1 + s / (2 * math.pi * zero))
            / ((1 + s / (2 * math.pi * second)) * (1 + s / (2 * math.pi * third)) * (1 + s * r_out * load)))
    below = np.nonzero(np.abs(loop) < 1)[0]
    if len(below) == 0:
        raise MeasureError("the model's loop gain never falls below one")
    index = below[0]
    return float(frequency[index]), float(180 + np.degrees(np.unwrap(np.angle(loop))[index]))


def fit_follower(times, response, gain, r_out, first):
    """Fit the follower's small-step response by least squares, from the best of a coarse grid."""
    low = np.log([first / 20, 1e5, 1e6, 1e6])
    high = np.log([first * 5, 1e10, 1e11, 1e11])

    def residual(point):
        return follower_response(np.exp(np.clip(point, low, high)), times, gain, r_out) - response

    def cost(point):
        return float(np.sum(residual(point) ** 2))

    starts = [np.log([first * scale, first * zero, first * second, 1e10])
              for scale in (0.3, 0.5, 0.7, 1.0, 1.4, 2.0)
              for zero in (0.2, 0.4, 0.7, 1.0, 1.5, 3.0)
              for second in (1.5, 3.0, 6.0, 12.0)]
    point = min(starts, key=cost)
    current = cost(point)
    damping = 1e-3
    for _ in range(300):
        base = residual(point)
        jacobian = np.empty((len(base), len(point)))
        for index in range(len(point)):
            shifted = point.copy()
            shifted[index] += 1e-6
            jacobian[:, index] = (residual(shifted) - base) / 1e-6
        normal = jacobian.T @ jacobian
        ridge = damping * np.diag(np.diag(normal)) + 1e-9 * np.max(np.diag(normal)) * np.eye(len(point))
        trial = np.clip(point + np.linalg.solve(normal + ridge, -jacobian.T @ base), low, high)
        trial_cost = cost(trial)
        if trial_cost < current:
            done = current - trial_cost < 1e-9 * current
            point, current, damping = trial, trial_cost, damping / 3
            if done:
                break
        else:
            damping *= 10
            if damping > 1e8:
                break
    rms = math.sqrt(current / len(times))
    if not rms < 0.02:
        raise MeasureError(f"the follower's step response is fitted only to {rms:.3g} of the step rms")
    ugf, zero, second, third = np.exp(np.clip(point, low, high))
    return {"ugf": ugf, "f_zero": zero, "f2": second, "f3": third}, rms


def refine_follower(follower, buffer, small, changes):
    """Fit the follower again on its small step and its 0.25 V steps together, with slewing.

    follower is the linear fit to the small step, which starts the search. Returns the fitted
    values and the rms of each record, as a fraction of its step.
    """
    records = [small] + list(changes)
    names = ("ugf", "f_zero", "f2", "f3")
    point = np.log([follower[name] for name in names])
    low, high = point - 1.5, point + 1.5

    def residuals(points):
        rows = []
        for record in records:
            size = record["after"] - record["before"]
            simulated = follower_transient(np.exp(points), buffer, record["times"], record["before"], record["after"])
            rows.append((simulated - record["response"]) / abs(size))
        return rows

    def total(points):
        return np.sum(np.concatenate(residuals(points), axis=1) ** 2, axis=1)

    current = total(point[None, :])[0]
    damping = 1e-2
    for _ in range(40):
        shifted = point + np.vstack([np.zeros(len(point)), 1e-4 * np.eye(len(point))])
        stacked = np.concatenate(residuals(shifted), axis=1)
        jacobian = ((stacked[1:] - stacked[0]) / 1e-4).T
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ stacked[0]
        dampings = damping * np.array([0.1, 1.0, 10.0, 100.0])
        trials = np.array([np.clip(point - np.linalg.solve(normal + value * np.diag(np.diag(normal)), gradient), low, high)
                           for value in dampings])
        costs = total(trials)
        best = int(np.argmin(costs))
        if costs[best] >= current:
            damping *= 1e3
            if damping > 1e6:
                break
            continue
        done = current - costs[best] < 1e-6 * current
        point, current, damping = trials[best], costs[best], dampings[best] / 3
        if done:
            break
    rms = [float(np.sqrt(np.mean(row[0] ** 2))) for row in residuals(point[None, :])]
    if not rms[0] < 0.02 or not max(rms[1:]) < 0.05:
        raise MeasureError(f"the follower's steps are fitted only to {', '.join(f'{value:.3g}' for value in rms)} of each step rms")
    return dict(zip(names, (float(value) for value in np.exp(point)))), rms


def step_response(time, columns):
    """Normalised response of the follower to the block run's 20 mV step, on a 0.5 ns grid."""
    before = value_at(time, columns["v(out)"], STEP_TIME - 1e-9)
    after = value_at(time, columns["v(out)"], STEP_TIME + STEP_FINAL)
    if abs(after - before) < 0.01:
        raise MeasureError("the follower did not follow its 20 mV step")
    times = np.arange(1, int(STEP_WINDOW / 0.5e-9) + 1) * 0.5e-9
    response = (np.interp(STEP_TIME + times, time, columns["v(out)"]) - before) / (after - before)
    return times, response


def step_record(time, columns, start, before, after, window):
    """The follower's output less its level before the step, on a 0.5 ns grid from the input edge."""
    if start + window > time[-1]:
        raise MeasureError(f"the step record ends before {start + window:g} s")
    level = value_at(time, columns["v(out)"], start - 1e-9)
    moved = value_at(time, columns["v(out)"], start + window) - level
    if not 0.8 < moved / (after - before) < 1.2:
        raise MeasureError(f"the follower moved {moved:.3g} V for a {after - before:g} V step at {start:g} s")
    times = np.arange(0, int(window / 0.5e-9) + 1) * 0.5e-9
    return {"times": times, "before": before, "after": after,
            "response": np.interp(start + times, time, columns["v(out)"]) - level}


def follower_transient(values, buffer, times, before, after, load=LOAD, c_stage=1e-12):
    """Output of the model's follower, less its level before, for an input step at time 0.

    Each row of values holds ugf, f_zero, f2 and f3; buffer holds gain, r_out, offset and the
    slew rates. The equations are those of channel_buffer with its load, integrated by the
    fourth-order Runge-Kutta method, for every row at once.
    """
    values = np.atleast_2d(values)
    ugf, zero, second, third = (2 * math.pi * values.T)
    scale = c_stage * 0.5 * (buffer["slew_up"] + buffer["slew_down"])
    spread_limit = 0.5 * c_stage * (buffer["slew_up"] - buffer["slew_down"])
    gm = ugf * c_stage
    v_lin = scale / gm
    leak = gm / buffer["gain"]
    output = 1 / (buffer["r_out"] * load)

    def source(when):
        return before + (after - before) * min(max(when / STEP_EDGE, 0.0), 1.0)

    def slope(when, state):
        stage1, stage2, stage3, out = state
        error = source(when) + buffer["offset"] - out
        limit = scale + spread_limit * np.tanh(error / 0.01)
        rate1 = (limit * np.tanh(error / v_lin) - stage1 * leak) / c_stage
        rate2 = second * (stage1 - stage2 + rate1 / zero)
        rate3 = third * (stage2 - stage3)
        return np.array([rate1, rate2, rate3, output * (stage3 - out)])

    # settled before the edge, with the first stage's current feeding its own leak
    level = before + buffer["offset"] * np.ones(len(values))
    error = np.zeros(len(values))
    for _ in range(3):
        limit = scale + spread_limit * np.tanh(error / 0.01)
        error = v_lin * np.arctanh((level - error) * leak / limit)
    start = level - error
    state = np.array([start] * 4)
    now = times[0]
    record = [state[3].copy()]
    for target in times[1:]:
        while now < target - 1e-15:
            step = min(INTEGRATION_STEP, target - now)
            k1 = slope(now, state)
            k2 = slope(now + step / 2, state + step / 2 * k1)
            k3 = slope(now + step / 2, state + step / 2 * k2)
            k4 = slope(now + step, state + step * k3)
            state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            now += step
        record.append(state[3].copy())
    return np.array(record).T - start[:, None]


def block_runs(corner):
    """Simulate the switch, pad, mux and buffer at the corner and fit the model's parameters."""
    switch_text = run(transistor_deck(os.path.join(ROOT, "model", "switch.sp"), corner), "blocks_switch", corner.folder)
    rows = block_lines(switch_text, "level")
    levels = [row["level"] for row in rows]

    def pick(name):
        return [row[name] for row in rows]

    c_pin, c_pin_slope = fit_capacitance(levels, pick("cpin"))
    total, total_slope = fit_capacitance(levels, pick("cchannel"))
    c_mux, _ = fit_capacitance(levels, pick("cmux"))
    charges = block_lines(switch_text, "charge")
    if [row["level"] for row in charges] != levels:
        raise MeasureError(f"switch charges expected at {levels}")
    side_a = fit_charge(levels, [row["a"] for row in charges], corner.vdd)
    side_b = fit_charge(levels, [row["b"] for row in charges], corner.vdd)

    buffer_text = run(transistor_deck(os.path.join(ROOT, "model", "buffer.sp"), corner), "blocks_buffer", corner.folder)
    loop = block_lines(buffer_text, "loop")[0]
    inputs = block_lines(buffer_text, "input")[0]
    if block_lines(buffer_text, "bias")[0]["current"] < 1:
        raise MeasureError("the buffer's operating point has no bias")
    r_out = block_lines(buffer_text, "output")[0]["resistance"]
    offset = block_lines(buffer_text, "offset")[0]["voltage"]
    pair = block_lines(buffer_text, "pair")
    v_ov, pair_rms = fit_overdrive([row["error"] for row in pair], [row["source"] for row in pair])
    lag = block_lines(buffer_text, "tail")
    tail, tail_rms = fit_tail([row["frequency"] for row in lag], [row["real"] + 1j * row["imag"] for row in lag])
    step_text = run(transistor_deck(os.path.join(ROOT, "model", "step.sp"), corner), "blocks_step", corner.folder)
    slew = block_lines(step_text, "slew")[0]
    time, columns = read_wrdata(os.path.join(corner.folder, "step.txt"), ["v(out)", "v(in)"])
    times, response = step_response(time, columns)
    linear, _ = fit_follower(times, response, loop["gain"], r_out, loop["ugf"])
    fixed = {"gain": loop["gain"], "r_out": r_out, "offset": offset, "slew_up": slew["up"], "slew_down": slew["down"]}
    small = step_record(time, columns, STEP_TIME, 0.49, 0.51, STEP_WINDOW)
    changes = [step_record(time, columns, start, before, after, CHANGE_WINDOW) for start, before, after in CHANGE_STEPS]
    follower, fit_rms = refine_follower(linear, fixed, small, changes)
    model_ugf, model_margin = loop_crossing([follower[key] for key in ("ugf", "f_zero", "f2", "f3")],
                                            loop["gain"], r_out)

    return {
        "corner": corner.name,
        "vdd": corner.vdd,
        "pad": {
            "r_source": SOURCE,
            "r_series": float(np.mean(pick("rpad"))),
            "c_pin": c_pin,
            "c_pin_slope": c_pin_slope,
            "c_core": total - c_pin,
            "c_core_slope": total_slope - c_pin_slope,
        },
        "switch": {**fit_switch(levels, pick("ron"), corner.vdd),
                   "c_charge_a": side_a["c"], "v_charge_a": side_a["v"],
                   "c_charge_b": side_b["c"], "v_charge_b": side_b["v"]},
        "precharge": fit_switch(levels, pick("rpre"), corner.vdd),
        "mux": {"c_mux": c_mux},
        "buffer": {
            **follower,
            "gain": loop["gain"],
            "slew_up": slew["up"],
            "slew_down": slew["down"],
            "offset": offset,
            "r_out": r_out,
            "c_input": inputs["follow"],
            "c_gate": 2 * (inputs["held"] - inputs["follow"]),
            "v_ov": v_ov,
            "tau_tail": tail["tau_tail"],
            "bias_coupling": tail["bias_coupling"],
            "tau_bias": tail["tau_bias"],
        },
        "measured": {
            "ron_ohm": pick("ron"),
            "loop_ugf_hz": loop["ugf"],
            "phase_margin_deg": 180 + loop["phase"],
            "step_fit_rms": fit_rms[0],
            "change_fit_rms": max(fit_rms[1:]),
            "switch_charge_a": [row["a"] for row in charges],
            "switch_charge_b": [row["b"] for row in charges],
            "model_loop_ugf_hz": model_ugf,
            "model_phase_margin_deg": model_margin,
            "pair_fit_rms_v": pair_rms,
            "tail_static": tail["static"],
            "tail_fit_rms": tail_rms,
        },
    }


def noise_figure(corner):
    """Output noise on the sampling capacitor from the noise bench's .noise run, in volts rms."""
    text = run(transistor_deck(os.path.join(ROOT, "benches", "noise.sp"), corner), "noise", corner.folder)
    return read_noise(text) * 1e-6


def parameters(corner):
    """Block runs and the .noise run at the corner, written to params.json in the run folder."""
    params = block_runs(corner)
    params["noise"] = noise_figure(corner)
    write_params(os.path.join(corner.folder, "params.json"), params)
    return params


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
    """A pwl source over (time, value) corners, a few corners a line.

    Times are written in whole femtoseconds, so that edges of different sources that fall
    together give ngspice one breakpoint and not two a rounding error apart.
    """
    pieces = [f"{round(time * 1e15)}e-15 {value:.9g}" for time, value in points]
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
        "set num_threads=1",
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


def sampled_record(end, name):
    """Control lines of a model run whose out is linearised onto the clock grid and written to name."""
    return [
        ".control",
        "save out",
        f"tran {CLOCK:.6e} {end:.6e} 0 5n",
        "linearize out",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name} v(out)",
        ".endc",
        ".end",
        "",
    ]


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
