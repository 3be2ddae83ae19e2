import math

import numpy as np
import pytest

from analysis import channel, model
from analysis.measure import MeasureError


def test_switch_fit_recovers_gain_and_threshold():
    levels = [0.25, 0.5, 0.75]
    resistances = [1 / (8e-3 * (1.8 - level - 0.55)) for level in levels]
    fit = channel.fit_switch(levels, resistances, 1.8)
    assert fit["k"] == pytest.approx(8e-3, rel=1e-6)
    assert fit["vt"] == pytest.approx(0.55, abs=1e-6)


def test_switch_fit_rejects_conductance_that_rises():
    with pytest.raises(MeasureError):
        channel.fit_switch([0.25, 0.5, 0.75], [300, 200, 100], 1.8)
    with pytest.raises(MeasureError):
        channel.fit_switch([0.5], [100], 1.8)


def test_capacitance_fit_middle_and_slope():
    value, slope = channel.fit_capacitance([0.25, 0.5, 0.75], [0.53e-12, 0.51e-12, 0.50e-12])
    assert value == pytest.approx(0.51e-12)
    assert slope == pytest.approx(-0.06e-12)
    with pytest.raises(MeasureError):
        channel.fit_capacitance([0.25, 0.75], [1e-12, 1e-12])


def test_block_lines_parse_names_and_values():
    text = "noise\nblock level 0.25 ron 130.0 cpin 5.3E-13\nblock level 0.5 ron 165 cpin 5.1E-13\nblock loop ugf 2e7\n"
    rows = channel.block_lines(text, "level")
    assert rows == [{"level": 0.25, "ron": 130.0, "cpin": 5.3e-13}, {"level": 0.5, "ron": 165.0, "cpin": 5.1e-13}]
    assert channel.block_lines(text, "loop") == [{"ugf": 2e7}]


def test_block_lines_missing_or_garbled_fail():
    with pytest.raises(MeasureError):
        channel.block_lines("block other 1\n", "level")
    with pytest.raises(MeasureError):
        channel.block_lines("block level 0.25 ron nan\n", "level")
    with pytest.raises(MeasureError):
        channel.block_lines("block level 0.25 ron 1 ron 2\n", "level")


def test_follower_without_zero_or_poles_is_first_order():
    ugf, gain = 20e6, 1e6
    times = np.array([5e-9, 10e-9, 20e-9])
    response = channel.follower_response([ugf, 1e12, 1e14, 1e14], times, gain, 1e-3)
    assert response == pytest.approx(1 - np.exp(-2 * math.pi * ugf * times), rel=1e-3)


def test_follower_fit_recovers_its_own_response():
    truth = [15e6, 14e6, 35e6, 160e6]
    times = np.arange(1, 801) * 0.5e-9
    response = channel.follower_response(truth, times, 3e4, 900)
    fit, rms = channel.fit_follower(times, response, 3e4, 900, 18e6)
    assert rms < 1e-3
    assert fit["ugf"] == pytest.approx(truth[0], rel=0.05)
    assert fit["f_zero"] == pytest.approx(truth[1], rel=0.1)


def test_follower_fit_fails_on_a_response_it_cannot_follow():
    times = np.arange(1, 801) * 0.5e-9
    with pytest.raises(MeasureError):
        channel.fit_follower(times, np.where(times < 100e-9, 0.0, 1.0), 3e4, 900, 18e6)


def test_loop_crossing_of_a_single_pole():
    frequency, margin = channel.loop_crossing([20e6, 1e12, 1e12, 1e12], 1e5, 1e-3)
    assert frequency == pytest.approx(20e6, rel=0.01)
    assert margin == pytest.approx(90, abs=0.5)


def test_schedule_follows_the_sequencer():
    schedule = channel.Schedule([0, 1, 0], [16, 56])
    clock = channel.CLOCK
    assert schedule.connects == pytest.approx([2 * clock, 18 * clock, 58 * clock])
    assert schedule.switch_events[0] == pytest.approx([2 * clock, 16 * clock, 58 * clock])
    assert schedule.switch_events[1] == pytest.approx([18 * clock, 56 * clock])
    assert schedule.precharge_events == pytest.approx([1.5 * clock, 16.5 * clock, 17.5 * clock,
                                                      56.5 * clock, 57.5 * clock])
    with pytest.raises(MeasureError):
        channel.Schedule([0, 0], [16])
    with pytest.raises(MeasureError):
        channel.Schedule([0, 1, 2], [16, 17])


def test_control_levels_toggle_with_edges():
    points = np.array(channel.levels_in_time(1, [1e-9, 5e-9], 1.8))
    expected = [(0, 1.8), (1e-9, 1.8), (1e-9 + channel.EDGE, 0), (5e-9, 0), (5e-9 + channel.EDGE, 1.8)]
    assert points == pytest.approx(np.array(expected))


def test_noise_source_is_seeded_and_sized():
    first = channel.noise_source(100e-6, 1e-3, seed=5)
    assert first == channel.noise_source(100e-6, 1e-3, seed=5)
    assert first != channel.noise_source(100e-6, 1e-3, seed=6)
    numbers = [float(field) for line in first.splitlines()[1:-1] for field in line[1:].split()]
    assert np.std(numbers[1::2]) == pytest.approx(100e-6, rel=0.05)
    assert channel.noise_source(0.0, 1e-3, seed=5) == "vnoise noise 0 0"
    with pytest.raises(MeasureError):
        channel.noise_source(-1e-6, 1e-3, seed=5)


def test_settling_errors_each_way_and_in_both_orders():
    errors = model.errors({"up": 99e-9, "down": 80e-9}, {"up": 90e-9, "down": 100e-9})
    assert errors["up"] == pytest.approx(10.0)
    assert errors["down"] == pytest.approx(20.0)
    assert max(model.errors({"up": 80e-9, "down": 99e-9}, {"up": 100e-9, "down": 90e-9}).values()) == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        model.errors({"up": 1e-9}, {"up": 1e-9, "down": 1e-9})
    with pytest.raises(MeasureError):
        model.errors({"up": 1e-9}, {"up": 0.0})


def test_settling_of_a_model_record(tmp_path):
    time = np.arange(0, 6e-6, 0.1e-9)
    connects = {"up": 1.125e-6, "down": 3.625e-6}
    switch0 = np.where((time >= 0.125e-6) & (time < 1.0e-6) | (time >= connects["down"]), 1.8, 0.0)
    switch1 = np.where((time >= connects["up"]) & (time < 3.5e-6), 1.8, 0.0)
    out = np.full_like(time, 0.25)
    rise = time >= connects["up"]
    out[rise] = 0.75 - 0.5 * np.exp(-(time[rise] - connects["up"]) / 10e-9)
    fall = time >= connects["down"]
    out[fall] = 0.25 + 0.5 * np.exp(-(time[fall] - connects["down"]) / 20e-9)
    path = tmp_path / "record.txt"
    with open(path, "w") as handle:
        handle.write("time v(out) v(sw0) v(sw1)\n")
        for row in zip(time, out, switch0, switch1):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    settling = model.settling(str(path), ["v(out)", "v(sw0)", "v(sw1)"])
    assert settling["up"] == pytest.approx(10e-9 * math.log(0.5 / 0.24e-3), rel=0.01)
    assert settling["down"] == pytest.approx(20e-9 * math.log(0.5 / 0.24e-3), rel=0.01)


def test_parameters_file_must_be_whole(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"pad": {}, "switch": {}}')
    with pytest.raises(MeasureError, match="precharge"):
        channel.read_params(str(path))
    path.write_text("{")
    with pytest.raises(MeasureError):
        channel.read_params(str(path))
    with pytest.raises(MeasureError):
        channel.read_params(str(tmp_path / "missing.json"))


def test_corner_needs_signoff(tmp_path):
    with pytest.raises(MeasureError):
        channel.Corner({})


def test_charge_fit_recovers_capacitance_and_threshold():
    levels = [0.25, 0.5, 0.75]
    fit = channel.fit_charge(levels, [30e-15 * (1.8 - level - 0.4) for level in levels], 1.8)
    assert fit["c"] == pytest.approx(30e-15, rel=1e-6)
    assert fit["v"] == pytest.approx(0.4, abs=1e-6)
    with pytest.raises(MeasureError):
        channel.fit_charge(levels, [10e-15, 20e-15, 30e-15], 1.8)
    with pytest.raises(MeasureError):
        channel.fit_charge([0.5], [10e-15], 1.8)


BUFFER = {"gain": 3e4, "r_out": 900.0, "offset": 0.0, "slew_up": 8e6, "slew_down": 12e6}


def test_follower_transient_small_step_is_the_linear_response():
    values = [15e6, 14e6, 35e6, 160e6]
    times = np.arange(0, 401) * 0.5e-9
    record = channel.follower_transient([values], BUFFER, times, 0.5, 0.5005)[0]
    linear = channel.follower_response(values, times[20:] - channel.STEP_EDGE / 2, BUFFER["gain"], BUFFER["r_out"])
    assert record[20:] / 0.5e-3 == pytest.approx(linear, abs=5e-3)
    halved = channel.follower_transient([[7.5e6, 14e6, 35e6, 160e6]], BUFFER, times, 0.5, 0.5005)[0]
    assert abs(halved[40] - record[40]) > 0.05e-3


def test_follower_transient_slews_at_each_edge_rate():
    values = [[15e6, 60e6, 60e6, 160e6]]
    times = np.arange(0, 401) * 0.5e-9
    rise = channel.follower_transient(values, BUFFER, times, 0.25, 0.75)[0]
    fall = channel.follower_transient(values, BUFFER, times, 0.75, 0.25)[0]

    def rate(record, low, high):
        return 0.2 / (np.interp(high, record, times) - np.interp(low, record, times))

    assert rate(rise, 0.15, 0.35) == pytest.approx(8e6, rel=0.05)
    assert rate(-fall, 0.15, 0.35) == pytest.approx(12e6, rel=0.05)
    assert rise[-1] == pytest.approx(0.5, abs=1e-4)
    assert fall[-1] == pytest.approx(-0.5, abs=1e-4)


def step_records(values, buffer):
    small_times = np.arange(0, 801) * 0.5e-9
    change_times = np.arange(0, 601) * 0.5e-9
    small = {"times": small_times, "before": 0.49, "after": 0.51,
             "response": channel.follower_transient([values], buffer, small_times, 0.49, 0.51)[0]}
    changes = [{"times": change_times, "before": 0.5, "after": after,
                "response": channel.follower_transient([values], buffer, change_times, 0.5, after)[0]}
               for after in (0.75, 0.25)]
    return small, changes


def test_follower_refit_recovers_its_own_steps():
    truth = [15e6, 14e6, 35e6, 160e6]
    small, changes = step_records(truth, BUFFER)
    start = {"ugf": 18e6, "f_zero": 12e6, "f2": 40e6, "f3": 200e6}
    fit, rms = channel.refine_follower(start, BUFFER, small, changes)
    assert max(rms) < 2e-3
    assert fit["ugf"] == pytest.approx(truth[0], rel=0.05)
    assert fit["f2"] == pytest.approx(truth[2], rel=0.15)


def test_follower_refit_fails_on_steps_it_cannot_follow():
    small, changes = step_records([15e6, 14e6, 35e6, 160e6], BUFFER)
    changes[1]["response"] = np.where(changes[1]["times"] < 100e-9, 0.0, -0.25)
    with pytest.raises(MeasureError):
        channel.refine_follower({"ugf": 15e6, "f_zero": 14e6, "f2": 35e6, "f3": 160e6}, BUFFER, small, changes)


def test_step_record_needs_a_follower_that_followed():
    time = np.arange(0, 2e-6, 0.1e-9)
    out = np.where(time < 1e-6, 0.5, 0.75 - 0.25 * np.exp(-(time - 1e-6) / 10e-9))
    record = channel.step_record(time, {"v(out)": out}, 1e-6, 0.5, 0.75, 300e-9)
    assert record["response"][-1] == pytest.approx(0.25, rel=1e-3)
    assert record["response"][0] == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasureError):
        channel.step_record(time, {"v(out)": np.full_like(time, 0.5)}, 1e-6, 0.5, 0.75, 300e-9)
    with pytest.raises(MeasureError):
        channel.step_record(time, {"v(out)": out}, 1.9e-6, 0.5, 0.75, 300e-9)


def test_pair_overdrive_of_a_square_law_pair():
    v_ov = 0.1
    errors = np.array([-0.3, -0.1, 0.0, 0.1, 0.3])
    held = channel.pair_overdrive(errors, v_ov)
    assert held == pytest.approx([math.sqrt(2) - 3, (-1 + math.sqrt(3)) / 2, 1, (1 + math.sqrt(3)) / 2, math.sqrt(2)])
    # within the range where both halves conduct, their overdrives share the tail current
    inside = errors[1:4]
    moving = channel.pair_overdrive(inside, v_ov) - inside / v_ov
    assert moving ** 2 + channel.pair_overdrive(inside, v_ov) ** 2 == pytest.approx([2, 2, 2])


def pair_sweep(v_ov):
    errors = np.arange(-10, 11) * 0.01
    return errors, 0.26 + v_ov * (channel.pair_overdrive(errors, v_ov) - 1)


def test_overdrive_fit_recovers_the_pair():
    errors, sources = pair_sweep(0.1)
    v_ov, rms = channel.fit_overdrive(errors, sources)
    assert v_ov == pytest.approx(0.1, rel=0.01)
    assert rms < 1e-4
    assert channel.fit_overdrive(*pair_sweep(0.05))[0] == pytest.approx(0.05, rel=0.01)


def test_overdrive_fit_refuses_a_swapped_or_short_sweep():
    errors, sources = pair_sweep(0.1)
    with pytest.raises(MeasureError):
        channel.fit_overdrive(-errors, sources)
    with pytest.raises(MeasureError):
        channel.fit_overdrive(errors[:4], sources[:4])
    with pytest.raises(MeasureError):
        channel.fit_overdrive(errors[10:], sources[10:])
    garbled = sources.copy()
    garbled[3] = float("nan")
    with pytest.raises(MeasureError):
        channel.fit_overdrive(errors, garbled)


TAIL = {"static": -0.03, "coupling": 0.006, "tau_bias": 200e-9, "tau_tail": 0.8e-9}
TAIL_FREQUENCIES = np.geomspace(1e4, 5e6, 28)


def test_tail_fit_recovers_lag_and_bias_line():
    values = channel.tail_response(TAIL_FREQUENCIES, **TAIL)
    fit, rms = channel.fit_tail(TAIL_FREQUENCIES, values)
    assert fit["tau_tail"] == pytest.approx(0.8e-9, rel=0.01)
    assert fit["bias_coupling"] == pytest.approx(0.006, rel=0.01)
    assert fit["tau_bias"] == pytest.approx(200e-9, rel=0.02)
    assert fit["static"] == pytest.approx(-0.03, rel=0.01)
    assert rms < 1e-6


def test_tail_fit_refuses_a_lead_or_garbled_response():
    values = channel.tail_response(TAIL_FREQUENCIES, **TAIL)
    with pytest.raises(MeasureError):
        channel.fit_tail(TAIL_FREQUENCIES, np.conj(values))
    with pytest.raises(MeasureError):
        channel.fit_tail(TAIL_FREQUENCIES[:5], values[:5])
    with pytest.raises(MeasureError):
        channel.fit_tail(TAIL_FREQUENCIES[20:], values[20:])
    noisy = values + 0.003 * np.random.default_rng(1).standard_normal(len(values))
    with pytest.raises(MeasureError):
        channel.fit_tail(TAIL_FREQUENCIES, noisy)
    garbled = values.copy()
    garbled[7] = complex("nan")
    with pytest.raises(MeasureError):
        channel.fit_tail(TAIL_FREQUENCIES, garbled)


MODEL_BUFFER = {"ugf": 20e6, "gain": 2e4, "f_zero": 20e6, "f2": 60e6, "f3": 150e6, "slew_up": 15e6,
                "slew_down": 18e6, "offset": 0.0, "r_out": 800.0, "c_input": 0.1e-12, "c_gate": 0.7e-12,
                "v_ov": 0.1, "tau_tail": 0.8e-9, "bias_coupling": 0.006, "tau_bias": 200e-9}


def buffer_card():
    return ".model buffer channel_buffer " + " ".join(f"{key}={value:.6g}" for key, value in MODEL_BUFFER.items())


def test_compiled_pair_follows_the_square_law(tmp_path):
    """The model's pair, out held by a source, against the function that fits v_ov."""
    deck = "\n".join([
        "channel_buffer pair with out held",
        ".control", f"pre_osdi {channel.OSDI}", ".endc",
        buffer_card(),
        "vout out 0 0.5",
        "vinp inp out 0",
        "vnoise noise 0 0",
        "nbuffer inp out noise buffer",
        ".control",
        "dc vinp -0.1 0.1 0.05",
        "let source = v(nbuffer#tail) - v(out)",
        *[f"let s{index} = source[{index}]" for index in range(5)],
        "echo block pair " + " ".join(f"s{index} $&s{index}" for index in range(5)),
        ".endc", ".end", ""])
    text = channel.run(deck, "pair", str(tmp_path))
    sources = list(channel.block_lines(text, "pair")[0].values())
    expected = MODEL_BUFFER["v_ov"] * channel.pair_overdrive([-0.1, -0.05, 0.0, 0.05, 0.1], MODEL_BUFFER["v_ov"])
    assert sources == pytest.approx(list(expected), abs=1e-4)


def test_compiled_tail_response_is_the_fitted_one(tmp_path):
    """The model's follower at ac gives back the lag and bias-line coupling that the fit reads."""
    frequencies = [1e5, 1e6, 5e6]
    deck = "\n".join([
        "channel_buffer tail response",
        ".control", f"pre_osdi {channel.OSDI}", ".endc",
        buffer_card(),
        "vin inp 0 dc 0.5 ac 1",
        "vnoise noise 0 0",
        "nbuffer inp out noise buffer",
        "cload out 0 2p",
        ".control",
        "ac dec 10 1e4 1e7",
        "let lag = (v(nbuffer#tail) - 0.5 * (v(inp) + v(out))) / v(nbuffer#tail)",
        "let lagreal = real(lag)",
        "let lagimag = imag(lag)",
        *[f"meas ac re{index} find lagreal at={value:g}" for index, value in enumerate(frequencies)],
        *[f"meas ac im{index} find lagimag at={value:g}" for index, value in enumerate(frequencies)],
        "echo block lag " + " ".join(f"r{index} $&re{index} i{index} $&im{index}" for index in range(3)),
        ".endc", ".end", ""])
    text = channel.run(deck, "tail", str(tmp_path))
    row = channel.block_lines(text, "lag")[0]
    simulated = np.array([row[f"r{index}"] + 1j * row[f"i{index}"] for index in range(3)])
    expected = channel.tail_response(frequencies, 0.0, MODEL_BUFFER["bias_coupling"], MODEL_BUFFER["tau_bias"],
                                     MODEL_BUFFER["tau_tail"])
    assert simulated.real == pytest.approx(expected.real, abs=2e-4)
    assert simulated.imag == pytest.approx(expected.imag, abs=2e-4)
