import numpy as np
import pytest

from ottava.inl import InlError, inl

FULL_CHARGE = 0.4e-12
CHARGE = np.linspace(0.01, 1, 12) * FULL_CHARGE
GAIN = 1.1e12


def bow(size):
    # y = G (q + a q^2 / qmax). On points of centre c, half-width h (in q/qmax), the fit's
    # slope is 1 + 2ac, residuals a ((x - c)^2 - m) with m = h^2 (N + 1) / (3 (N - 1)).
    x = CHARGE / FULL_CHARGE
    centre = (x[0] + x[-1]) / 2
    half = (x[-1] - x[0]) / 2
    mean_square = half ** 2 * (len(x) + 1) / (3 * (len(x) - 1))
    slope = 1 + 2 * size * centre
    largest = abs(size) * max(half ** 2 - mean_square, mean_square)
    output = GAIN * FULL_CHARGE * (x + size * x ** 2)
    return output, 100 * largest / (slope * x[-1]), GAIN * slope


def test_straight_line():
    result = inl(CHARGE, GAIN * CHARGE + 0.01)
    assert result.inl_pct == pytest.approx(0, abs=1e-9)
    assert result.gain == pytest.approx(GAIN, rel=1e-12)
    assert result.offset == pytest.approx(0.01, rel=1e-9)
    assert result.full_scale == pytest.approx(GAIN * FULL_CHARGE, rel=1e-12)


@pytest.mark.parametrize("size", [0.01, -0.01, 0.002])
def test_known_bow(size):
    output, expected, gain = bow(size)
    result = inl(CHARGE, output)
    assert result.inl_pct == pytest.approx(expected, rel=1e-6)
    assert result.gain == pytest.approx(gain, rel=1e-9)
    # Ends sit above the line for a bow up and below it for a bow down
    assert np.sign(result.worst_residual) == np.sign(size)


def test_sign_flip():
    output, expected, gain = bow(0.01)
    result = inl(CHARGE, -output)
    assert result.inl_pct == pytest.approx(expected, rel=1e-6)
    assert result.gain == pytest.approx(-gain, rel=1e-9)
    assert result.worst_residual < 0
    assert result.full_scale > 0


def test_given_full_scale():
    output, _, _ = bow(0.01)
    result = inl(CHARGE, output, full_scale=0.5)
    assert result.inl_pct == pytest.approx(100 * np.max(np.abs(result.residuals)) / 0.5, rel=1e-12)


@pytest.mark.parametrize("errors, worst", [((3e-3, -5e-3), 7), ((5e-3, -3e-3), 2)])
def test_largest_residual_in_both_orders(errors, worst):
    output = GAIN * CHARGE
    output[2] += errors[0]
    output[7] += errors[1]
    result = inl(CHARGE, output)
    assert result.worst_charge == CHARGE[worst]
    assert np.argmax(np.abs(result.residuals)) == worst


def test_bad_inputs():
    with pytest.raises(InlError, match="too few"):
        inl(CHARGE[:2], GAIN * CHARGE[:2])
    with pytest.raises(InlError, match="differ in length"):
        inl(CHARGE, GAIN * CHARGE[:-1])
    with pytest.raises(InlError, match="not finite"):
        inl(CHARGE, np.where(CHARGE > 0.2e-12, np.inf, GAIN * CHARGE))
    with pytest.raises(InlError, match="same charge"):
        inl(np.full(5, 1e-13), np.arange(5.0))
    with pytest.raises(InlError, match="full scale must be"):
        inl(CHARGE, GAIN * CHARGE, full_scale=0.0)
