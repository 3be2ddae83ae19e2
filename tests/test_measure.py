import math

import numpy as np
import pytest

from analysis.measure import (MeasureError, code_spread, crossings, endpoint_inl, plateau_ends,
                              quantise, read_wrdata, saturation_margin, settling_time, spread, value_at)

LSB = 0.5 / 1024


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_quantiser_known_codes():
    assert quantise(0.25) == 0
    assert quantise(0.5) == 512
    assert quantise(0.75) == 1024
    assert quantise(0.25 + 1.5 * LSB) == 1
    assert quantise(0.25 - 0.1 * LSB) == -1


def test_quantiser_rejects_bad_step():
    with pytest.raises(MeasureError):
        quantise(0.5, lsb=0)
    with pytest.raises(MeasureError):
        quantise(0.5, lsb=-LSB)


def test_code_spread_picks_worst_group_in_either_order():
    assert code_spread([[1, 2, 3], [5, 5, 5]]) == 2
    assert code_spread([[5, 5, 5], [3, 2, 1]]) == 2
    assert code_spread([[7, 7, 7], [-2, 1, 0]]) == 3
    assert code_spread([[1, 0, -2], [7, 7, 7]]) == 3


def test_code_spread_needs_conversions():
    with pytest.raises(MeasureError):
        code_spread([])
    with pytest.raises(MeasureError):
        code_spread([[1, 2], []])


def test_spread_both_orders():
    assert spread([1.0, 3.0, 2.0]) == pytest.approx(2.0)
    assert spread([2.0, 3.0, 1.0]) == pytest.approx(2.0)
    assert spread([-0.5, 0.25]) == pytest.approx(0.75)
    with pytest.raises(MeasureError):
        spread([1.0])


def test_crossings_tell_rise_from_fall():
    time = np.linspace(0, 1, 1001)
    signal = np.where((time > 0.2) & (time < 0.6), 1.0, 0.0)
    rises = crossings(time, signal, 0.5, "rise")
    falls = crossings(time, signal, 0.5, "fall")
    assert len(rises) == 1 and len(falls) == 1
    assert rises[0] == pytest.approx(0.2005, abs=1e-3)
    assert falls[0] == pytest.approx(0.5995, abs=1e-3)
    with pytest.raises(MeasureError):
        crossings(time, signal, 0.5, "both")


def test_settling_of_exponential_steps():
    tau = 10e-9
    tolerance = 0.24e-3
    time = np.linspace(0, 2e-6, 200001)
    start = 100e-9
    expected = tau * math.log(0.5 / tolerance)
    rising = 0.25 + 0.5 * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    falling = 0.75 - 0.5 * (1 - np.exp(-np.clip(time - start, 0, None) / tau))
    assert settling_time(time, rising, start, 1.9e-6, tolerance) == pytest.approx(expected, rel=0.01)
    assert settling_time(time, falling, start, 1.9e-6, tolerance) == pytest.approx(expected, rel=0.01)
    assert settling_time(time, rising, start, 1.9e-6, 2 * tolerance) == pytest.approx(tau * math.log(0.5 / (2 * tolerance)), rel=0.01)


def test_settling_needs_final_after_start():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        settling_time(time, np.zeros_like(time), 0.5e-6, 0.4e-6, 1e-3)
    with pytest.raises(MeasureError):
        value_at(time, np.zeros_like(time), 2e-6)


def test_endpoint_inl_of_a_bow():
    inputs = [0.25 + 0.05 * index for index in range(11)]
    bow = 1e-3
    outputs = [0.01 + 0.99 * x + bow * 16 * (x - 0.25) * (0.75 - x) for x in inputs]
    assert endpoint_inl(inputs, outputs) == pytest.approx(bow, rel=1e-6)
    assert endpoint_inl(inputs[::-1], outputs[::-1]) == pytest.approx(bow, rel=1e-6)
    with pytest.raises(MeasureError):
        endpoint_inl(inputs[:2], outputs[:2])
    with pytest.raises(MeasureError):
        endpoint_inl(inputs, outputs[:-1])


def test_plateau_ends():
    time = np.linspace(0, 10e-6, 10001)
    signal = np.where(time < 3e-6, 0.25, np.where(time < 6e-6, 0.3, 0.35))
    ends = plateau_ends(time, signal, 1e-6, 20e-9)
    assert len(ends) == 3
    assert ends[0] == pytest.approx(3e-6 - 20e-9, abs=2e-9)
    assert ends[1] == pytest.approx(6e-6 - 20e-9, abs=2e-9)
    assert ends[2] == pytest.approx(10e-6)


def test_read_wrdata(tmp_path):
    path = tmp_path / "table.txt"
    write_table(path, ["v(a)", "v(b)"], [[0, 1e-9, 2e-9], [0.1, 0.2, 0.3], [1, 2, 3]])
    time, columns = read_wrdata(str(path), ["v(a)", "v(b)"])
    assert list(time) == [0, 1e-9, 2e-9]
    assert columns["v(b)"][2] == 3


def test_read_wrdata_refuses_missing_garbled_and_wrong_columns(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(str(tmp_path / "absent.txt"), ["v(a)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 0.1\n1e-9 nonsense\n")
    with pytest.raises(MeasureError):
        read_wrdata(str(garbled), ["v(a)"])
    short = tmp_path / "short.txt"
    short.write_text("time v(a)\n0 0.1\n1e-9\n")
    with pytest.raises(MeasureError):
        read_wrdata(str(short), ["v(a)"])
    path = tmp_path / "table.txt"
    write_table(path, ["v(a)"], [[0, 1e-9], [0.1, 0.2]])
    with pytest.raises(MeasureError):
        read_wrdata(str(path), ["v(b)"])


def test_saturation_margin_of_both_device_types():
    assert saturation_margin(-0.70, -0.06) == pytest.approx(0.64)
    assert saturation_margin(0.20, 0.10) == pytest.approx(0.10)
    assert saturation_margin(0.05, 0.10) == pytest.approx(-0.05)
    with pytest.raises(MeasureError):
        saturation_margin(float("nan"), 0.1)
