import math

import numpy as np
import pytest

from analysis import fft
from analysis.measure import MeasureError

CYCLES = 409
INDEX = np.arange(fft.RECORD)


def tone(amplitude, cycles=CYCLES, phase=0.3):
    return 0.5 + amplitude * np.sin(2 * np.pi * cycles * INDEX / fft.RECORD + phase)


def test_ideal_quantised_sine_gives_ten_bits():
    result = fft.spectrum(fft.quantise(tone(0.25 - 0.1 * fft.LSB)), CYCLES)
    assert result["sinad_db"] == pytest.approx(6.02 * 10 + 1.76, abs=0.15)
    assert result["enob"] == pytest.approx(10.0, abs=0.03)


def test_planted_harmonic_read_back_as_sfdr():
    harmonic = 0.2 * 10 ** (-60 / 20) * np.sin(2 * np.pi * 3 * CYCLES * INDEX / fft.RECORD)
    result = fft.spectrum(tone(0.2) + harmonic, CYCLES)
    assert result["sfdr_db"] == pytest.approx(60.0, abs=0.1)
    assert result["spur_bin"] == 3 * CYCLES
    quantised = fft.spectrum(fft.quantise(tone(0.2) + harmonic), CYCLES)
    assert quantised["sfdr_db"] == pytest.approx(60.0, abs=0.1)


def test_harmonic_at_minus_54_dbc_is_not_read_as_60():
    harmonic = 0.2 * 10 ** (-54 / 20) * np.sin(2 * np.pi * 5 * CYCLES * INDEX / fft.RECORD)
    assert fft.spectrum(tone(0.2) + harmonic, CYCLES)["sfdr_db"] == pytest.approx(54.0, abs=0.1)


def test_sinad_of_known_noise():
    rng = np.random.default_rng(7)
    amplitude, sigma = 0.2, 1e-3
    result = fft.spectrum(tone(amplitude) + rng.normal(0, sigma, fft.RECORD), CYCLES)
    expected = 10 * math.log10(amplitude ** 2 / 2 / sigma ** 2)
    assert result["sinad_db"] == pytest.approx(expected, abs=0.3)


def test_swapped_sample_order_moves_the_tone_and_fails():
    record = tone(0.2)
    swapped = np.concatenate([record[0::2], record[1::2]])
    with pytest.raises(MeasureError, match="bin"):
        fft.spectrum(swapped, CYCLES)


def test_mislabelled_bin_fails():
    with pytest.raises(MeasureError, match="bin"):
        fft.spectrum(tone(0.2, cycles=401), CYCLES)


def test_truncated_record_fails():
    with pytest.raises(MeasureError, match="4096"):
        fft.spectrum(tone(0.2)[:-1], CYCLES)
    with pytest.raises(MeasureError):
        fft.spectrum(np.concatenate([tone(0.2), [0.5]]), CYCLES)


def test_non_prime_cycle_count_fails():
    with pytest.raises(MeasureError, match="prime"):
        fft.spectrum(tone(0.2, cycles=410), 410)
    with pytest.raises(MeasureError, match="prime"):
        fft.spectrum(tone(0.2, cycles=2049), 2049)


def test_garbled_record_fails(tmp_path):
    record = tone(0.2)
    record[100] = np.nan
    with pytest.raises(MeasureError):
        fft.spectrum(record, CYCLES)
    path = tmp_path / "record.txt"
    path.write_text("0.5\n0.5x\n")
    with pytest.raises(MeasureError, match="unparsed"):
        fft.read_record(str(path))
    with pytest.raises(MeasureError):
        fft.read_record(str(tmp_path / "missing.txt"))


def test_quantiser_codes_and_clipping():
    values = fft.quantise([0.25, 0.25 + 1.5 * fft.LSB, 0.2, 0.9, 0.75 - 0.5 * fft.LSB])
    codes = np.round((values - fft.LOW) / fft.LSB - 0.5).astype(int)
    assert list(codes) == [0, 1, 0, 1023, 1023]


def test_primes():
    assert [number for number in range(20) if fft.is_prime(number)] == [2, 3, 5, 7, 11, 13, 17, 19]
    assert fft.is_prime(409) and not fft.is_prime(4096)
