import numpy as np
import pytest

from ottava.weighting import PERIOD, WeightingError, is_quasi_triangular, measure

GAIN = 1.1e12
CHARGE = 4e-15


def triangle(rise, fall, start=2, step=4e-9, end=17):
    # Rise over `rise` periods from period `start`, fall over `fall`; corners sampled too
    corners = np.array([start, start + rise, start + rise + fall]) * PERIOD
    delay = np.union1d(np.arange(0, end * PERIOD, step), corners)
    weight = np.interp(delay, corners, [0, 1, 0], left=0, right=0)
    return delay, weight, corners[1]


def test_analytic_triangle():
    # Ramps of 5 and 8 periods: 10-90 % over 0.8 of each, slopes 1/ramp
    delay, weight, peak = triangle(5, 8)
    result = measure(delay, GAIN * CHARGE * weight + 0.35, CHARGE, baseline=0.35)
    assert result.peak_time == pytest.approx(peak, rel=1e-12)
    assert result.peak_value == pytest.approx(GAIN, rel=1e-9)
    assert result.rise_periods == pytest.approx(0.8 * 5, rel=1e-9)
    assert result.fall_periods == pytest.approx(0.8 * 8, rel=1e-9)
    assert result.rising_slope == pytest.approx(1 / (5 * PERIOD), rel=1e-9)
    assert result.falling_slope == pytest.approx(-1 / (8 * PERIOD), rel=1e-9)
    assert np.allclose(result.weight, weight, atol=1e-12)


def test_analytic_reversed_triangle():
    delay, weight, _ = triangle(8, 5)
    result = measure(delay, GAIN * CHARGE * weight, CHARGE)
    assert result.rise_periods == pytest.approx(6.4, rel=1e-9)
    assert result.fall_periods == pytest.approx(4.0, rel=1e-9)
    assert result.rising_slope == pytest.approx(1 / (8 * PERIOD), rel=1e-9)
    assert result.falling_slope == pytest.approx(-1 / (5 * PERIOD), rel=1e-9)


def test_analytic_quasi_triangular():
    assert is_quasi_triangular(measure(*triangle(5, 8)[:2], CHARGE))
    assert not is_quasi_triangular(measure(*triangle(1.5, 8)[:2], CHARGE))
    assert not is_quasi_triangular(measure(*triangle(5, 6)[:2], CHARGE))
    assert not is_quasi_triangular(measure(*triangle(8, 5)[:2], CHARGE))
    assert is_quasi_triangular(measure(*triangle(1.5, 8)[:2], CHARGE), rise_min=1.0)


def test_baseline_array_order_and_polarity():
    delay, weight, peak = triangle(5, 8)
    baseline = np.linspace(0.30, 0.31, len(delay))
    reference = measure(delay, GAIN * CHARGE * weight, CHARGE)
    with_array = measure(delay, GAIN * CHARGE * weight + baseline, CHARGE, baseline=baseline)
    order = np.random.default_rng(7).permutation(len(delay))
    shuffled = measure(delay[order], GAIN * CHARGE * weight[order], CHARGE)
    inverted = measure(delay, -GAIN * CHARGE * weight, CHARGE)
    for other in (with_array, shuffled, inverted):
        assert other.rise_periods == pytest.approx(reference.rise_periods, rel=1e-9)
        assert other.fall_periods == pytest.approx(reference.fall_periods, rel=1e-9)
        assert np.allclose(other.weight, reference.weight, atol=1e-9)
    assert inverted.peak_value == pytest.approx(-GAIN, rel=1e-9)


@pytest.mark.parametrize("larger_first", [True, False])
def test_peak_is_the_largest(larger_first):
    delay, weight, _ = triangle(5, 8)
    first, second = np.searchsorted(delay, [6 * PERIOD, 9 * PERIOD])
    weight = weight.copy()
    weight[first], weight[second] = (1.2, 1.1) if larger_first else (1.1, 1.2)
    result = measure(delay, weight, CHARGE)
    assert result.peak_time == delay[first if larger_first else second]


def test_bad_inputs():
    delay, weight, _ = triangle(5, 8)
    with pytest.raises(WeightingError, match="differ in length"):
        measure(delay, weight[:-1], CHARGE)
    with pytest.raises(WeightingError, match="too few"):
        measure(delay[:4], weight[:4], CHARGE)
    broken = weight.copy()
    broken[10] = np.nan
    with pytest.raises(WeightingError, match="not finite"):
        measure(delay, broken, CHARGE)
    with pytest.raises(WeightingError, match="magnitude above zero"):
        measure(delay, weight, -CHARGE)
    with pytest.raises(WeightingError, match="share a delay"):
        measure(np.append(delay, delay[3]), np.append(weight, 0.0), CHARGE)
    with pytest.raises(WeightingError, match="first or last delay"):
        measure(delay[delay <= 7 * PERIOD], weight[delay <= 7 * PERIOD], CHARGE)
    with pytest.raises(WeightingError, match="falling side never falls below 10%"):
        measure(delay[delay < 13 * PERIOD], weight[delay < 13 * PERIOD], CHARGE)
    with pytest.raises(WeightingError, match="zero for every delay"):
        measure(delay, 0 * weight, CHARGE)
