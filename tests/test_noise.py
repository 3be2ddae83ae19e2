import pytest

from analysis import noise
from analysis.measure import MeasureError


def test_zero_noise_never_spreads():
    assert noise.spread_probability(0.0) == 0.0


def test_known_answers_against_monte_carlo():
    for sigma in (137e-6, 165e-6, 300e-6):
        exact = noise.spread_probability(sigma)
        counted = noise.monte_carlo(sigma, 400000, seed=3)
        assert counted == pytest.approx(exact, rel=0.08)


def test_probability_at_the_project_noise_row():
    assert noise.spread_probability(100e-6) == pytest.approx(1.19e-4, rel=0.05)
    assert 1 / noise.spread_probability(165e-6) == pytest.approx(60.1, rel=0.03)


def test_probability_rises_with_sigma():
    values = [noise.spread_probability(sigma * 1e-6) for sigma in (50, 80, 100, 137, 165, 250)]
    assert all(later > earlier for earlier, later in zip(values, values[1:]))


def test_large_noise_spreads_most_changes():
    assert noise.spread_probability(2 * noise.LSB) > 0.7


def test_bad_inputs_fail():
    with pytest.raises(MeasureError):
        noise.spread_probability(-1e-6)
    with pytest.raises(MeasureError):
        noise.spread_probability(float("nan"))
    with pytest.raises(MeasureError):
        noise.spread_probability(100e-6, spread=1)


def test_noise_line_is_read_once():
    assert noise.read_noise("supply_op_ua = 190\nnoise_uv = 136.7\n") == pytest.approx(136.7)


def test_garbled_or_missing_noise_line_fails(tmp_path):
    for text in ("", "noise_uv = abc\n", "noise_uv = 1\nnoise_uv = 2\n", "noise_uv = -3\n"):
        with pytest.raises(MeasureError):
            noise.read_noise(text)
    with pytest.raises(MeasureError):
        noise.main(str(tmp_path))
