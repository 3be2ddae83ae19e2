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
