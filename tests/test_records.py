import numpy as np
import pytest

from analysis import channel, fft, linearity, record
from analysis.measure import MeasureError


def test_transitions_of_an_ideal_line():
    inputs = np.linspace(0.2, 0.8, 4001)
    levels = linearity.transitions(inputs, inputs + 1e-3)
    assert levels[0] == pytest.approx(fft.LOW + fft.LSB - 1e-3)
    assert linearity.code_linearity(levels) == pytest.approx((0.0, 0.0), abs=1e-9)


def test_one_wide_code_gives_known_dnl_and_inl():
    levels = fft.LOW + fft.LSB * np.arange(1, 1024, dtype=float)
    levels[500:] += 0.5 * fft.LSB
    dnl, inl = linearity.code_linearity(levels)
    assert dnl == pytest.approx(0.5, abs=0.01)
    assert inl == pytest.approx(0.25, abs=0.01)
    flipped = fft.LOW + fft.LSB * np.arange(1, 1024, dtype=float)
    flipped[:500] -= 0.5 * fft.LSB
    assert linearity.code_linearity(flipped) == pytest.approx((dnl, inl), abs=0.01)


def test_sweep_that_misses_codes_or_falls_fails():
    inputs = np.linspace(0.3, 0.7, 1001)
    with pytest.raises(MeasureError, match="reach"):
        linearity.transitions(inputs, inputs)
    inputs = np.linspace(0.2, 0.8, 1001)
    with pytest.raises(MeasureError, match="rise"):
        linearity.transitions(inputs, inputs[::-1])


def test_plan_is_fixed_and_full_range():
    order, levels, edges = record.plan(500)
    assert (order, levels, edges) == record.plan(500)
    assert len(order) == 501 and len(edges) == 500
    assert all(old != new for old, new in zip(order, order[1:]))
    assert set(order) == set(range(record.CHANNELS))
    for number, level in zip(order, levels):
        assert (level < 0.26) if number % 2 == 0 else (level > 0.74)
    phase = [((level - fft.LOW) / fft.LSB) % 1 for level in levels]
    assert np.mean(phase) == pytest.approx(0.5, abs=0.05)


def test_spreads_read_the_three_conversions():
    edges = [16, 56]
    time = np.arange(0, 100) * channel.CLOCK
    out = np.full_like(time, fft.LOW + 10.5 * fft.LSB)
    out[16 + 22] += fft.LSB
    out[56 + 38] -= 2 * fft.LSB
    assert list(record.spreads(time, out, edges)) == [1, 2]
    with pytest.raises(MeasureError):
        record.spreads(time[:90], out[:90], edges)
