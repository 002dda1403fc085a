import numpy as np
import pytest

from ottava.weighting import (PERIOD, WeightingError, drift_baseline, is_quasi_triangular,
                              measure)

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


def drifted_run(start=0.35, first_half=2e-4, second_half=-1e-4):
    # One impulse a crossing, with empty crossings at the start, middle and end; the
    # baseline bends at the middle one, so a straight line from start to end is wrong.
    delay, weight, _ = triangle(5, 8)
    middle = len(delay) // 2
    crossing = np.concatenate([np.arange(1, middle + 1), np.arange(middle + 2, len(delay) + 2)])
    empty = np.array([0, middle + 1, len(delay) + 2])
    bends = [start, start + first_half, start + first_half + second_half]
    baseline = np.interp(crossing, empty, bends)
    return delay, weight, crossing, empty, np.array(bends), baseline


def test_analytic_drift_between_empty_crossings():
    delay, weight, crossing, empty, readings, baseline = drifted_run()
    assert np.allclose(drift_baseline(empty, readings, crossing), baseline, rtol=0, atol=1e-15)
    output = GAIN * CHARGE * weight + baseline
    result = measure(delay, output, CHARGE, drift_baseline(empty, readings, crossing))
    assert np.allclose(result.weight, weight, rtol=0, atol=1e-9)
    assert result.peak_value == pytest.approx(GAIN, rel=1e-9)
    assert result.rise_periods == pytest.approx(4.0, rel=1e-9)
    assert result.fall_periods == pytest.approx(6.4, rel=1e-9)

    # The drift is 4.5 % of the peak at the middle, so the first reading alone leaves the
    # function's end that far off, and twice the drift or the opposite sign as far again.
    plain = measure(delay, output, CHARGE, readings[0])
    doubled = measure(delay, output, CHARGE, 2 * baseline - readings[0])
    inverted = measure(delay, output, CHARGE, 2 * readings[0] - baseline)
    for wrong in (plain, doubled, inverted):
        assert np.max(np.abs(wrong.weight - weight)) > 0.02


def test_drift_in_any_order():
    _, _, crossing, empty, readings, baseline = drifted_run()
    order = np.random.default_rng(3).permutation(len(crossing))
    assert np.allclose(drift_baseline(empty, readings, crossing[order]), baseline[order],
                       rtol=0, atol=1e-15)
    # Unequal drifts in both halves, either way round
    for first_half, second_half in ((2e-4, -1e-4), (-1e-4, 2e-4)):
        _, _, crossing, empty, readings, baseline = drifted_run(0.35, first_half, second_half)
        middle = crossing[crossing < empty[1]][-1]
        assert drift_baseline(empty, readings, [middle])[0] == pytest.approx(
            0.35 + first_half * middle / empty[1], abs=1e-15)


def test_drift_bad_inputs():
    _, _, crossing, empty, readings, _ = drifted_run()
    with pytest.raises(WeightingError, match="two at least"):
        drift_baseline(empty[:1], readings[:1], crossing)
    with pytest.raises(WeightingError, match="differ in length"):
        drift_baseline(empty, readings[:-1], crossing)
    with pytest.raises(WeightingError, match="empty reading is not finite"):
        drift_baseline(empty, [readings[0], np.nan, readings[2]], crossing)
    with pytest.raises(WeightingError, match="impulse position is not finite"):
        drift_baseline(empty, readings, np.append(crossing, np.inf))
    with pytest.raises(WeightingError, match="rise strictly"):
        drift_baseline(empty[::-1], readings, crossing)
    with pytest.raises(WeightingError, match="also an empty one"):
        drift_baseline(empty, readings, np.append(crossing, empty[1]))
    with pytest.raises(WeightingError, match="outside the empty crossings"):
        drift_baseline(empty[:2], readings[:2], crossing)
