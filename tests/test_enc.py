import io

import numpy as np
import pytest

from ottava.enc import (ELECTRON, ESTIMATE_NOTE, EncError, estimate, noise_enc, print_estimate,
                        sample_sum_variance, sampled_terms, weighting_transform)

BOLTZMANN = 1.380649e-23
PERIOD = 19.27e-9
RISE = 5 * PERIOD
FALL = 8 * PERIOD
TIME = np.array([0.0, RISE, RISE + FALL])
WEIGHT = np.array([0.0, 1.0, 0.0])

# CSA of gain A into the integrator node: H = A / (2 pi f Cf) from an input current
INPUT_CAPACITANCE = 25e-12
FEEDBACK = 1.6e-12
SERIES = 3e-9
PARALLEL = 1e-12
FREQUENCY = np.logspace(3, 10, 141)
TRANSFER = 0.93 / (2 * np.pi * FREQUENCY * FEEDBACK)


def closed_form(series, parallel):
    # One-sided white noise against a triangle of peak 1 (Parseval):
    # series ENC^2 = en^2 C^2 / 2 (1/ta + 1/tb), parallel ENC^2 = in^2 / 2 (ta + tb) / 3
    series_squared = series ** 2 * INPUT_CAPACITANCE ** 2 / 2 * (1 / RISE + 1 / FALL)
    parallel_squared = parallel ** 2 / 2 * (RISE + FALL) / 3
    return np.sqrt(series_squared + parallel_squared) / ELECTRON


def output_noise(series, parallel):
    noise_gain = 0.93 * INPUT_CAPACITANCE / FEEDBACK
    return (series * noise_gain) ** 2 + (parallel * TRANSFER) ** 2


@pytest.mark.parametrize("series, parallel", [(SERIES, 0.0), (0.0, PARALLEL), (SERIES, PARALLEL)])
def test_analytic_white_noise(series, parallel):
    psd = output_noise(series, parallel)
    result = noise_enc(FREQUENCY, psd, TRANSFER, TIME, WEIGHT)
    assert result == pytest.approx(closed_form(series, parallel), rel=0.01)


def test_analytic_white_noise_sizes():
    # The closed form itself, so a slip in the test's own formula shows
    assert closed_form(SERIES, 0) == pytest.approx(1359.4, rel=1e-3)
    assert closed_form(0, PARALLEL) == pytest.approx(1275.3, rel=1e-3)


def test_analytic_weighting_is_normalised_here():
    psd = output_noise(SERIES, PARALLEL)
    unscaled = noise_enc(FREQUENCY, psd, TRANSFER, TIME, WEIGHT)
    assert noise_enc(FREQUENCY, psd, TRANSFER, TIME, 3.0 * WEIGHT) == pytest.approx(unscaled, rel=1e-12)


def test_analytic_transform():
    # Triangle: W = -(1/w^2) (1/ta - (1/ta + 1/tb) e^(-j w ta) + e^(-j w (ta + tb)) / tb)
    frequency = np.array([1e3, 1e5, 3e6, 1e7, 5e7, 2e8, 1e9])
    omega = 2 * np.pi * frequency
    expected = -(1 / RISE - (1 / RISE + 1 / FALL) * np.exp(-1j * omega * RISE)
                 + np.exp(-1j * omega * (RISE + FALL)) / FALL) / omega ** 2
    result = weighting_transform(TIME, WEIGHT, frequency)
    assert np.allclose(result, expected, rtol=1e-6, atol=0)
    assert weighting_transform(TIME, WEIGHT, [0.0])[0] == pytest.approx((RISE + FALL) / 2, rel=1e-12)


def test_analytic_transform_of_many_segments():
    # The same triangle cut into 4 ns pieces has the same transform
    fine = np.union1d(np.arange(0, RISE + FALL, 4e-9), TIME)
    frequency = np.geomspace(1e4, 2e9, 50)
    assert np.allclose(weighting_transform(fine, np.interp(fine, TIME, WEIGHT), frequency),
                       weighting_transform(TIME, WEIGHT, frequency), rtol=1e-9, atol=1e-22)


def test_analytic_sampled_terms():
    # Architecture, Budgets, Noise at 85 C with a 0.44 V per 0.4 pC gain
    kt = BOLTZMANN * (85 + 273.15)
    gain = 0.44 / 0.4e-12
    terms = sampled_terms(85, gain)
    assert terms["enc_reset_e"] == pytest.approx(555, rel=0.01)
    assert terms["enc_reset_e"] == pytest.approx(np.sqrt(kt * 1.6e-12) / ELECTRON, rel=1e-9)
    assert terms["enc_level_shift_e"] == pytest.approx(
        np.sqrt(kt / 4e-12) * 1.6e-12 / 0.95 / ELECTRON, rel=1e-9)
    assert terms["enc_level_shift_e"] == pytest.approx(369.6, rel=1e-3)
    integrator = np.sqrt(8 * 4 * kt * 300e-15 / 1.2e-12 ** 2 + 2 * kt / 1.2e-12) / gain
    assert terms["enc_integrator_e"] == pytest.approx(integrator / ELECTRON, rel=1e-9)
    assert terms["enc_integrator_e"] == pytest.approx(1151.8, rel=1e-3)


def test_sampled_terms_follow_temperature_and_capacitors():
    hot = sampled_terms(85, 1.1e12)
    cold = sampled_terms(0, 1.1e12)
    ratio = np.sqrt(273.15 / 358.15)
    for name in hot:
        assert cold[name] == pytest.approx(hot[name] * ratio, rel=1e-9)
    assert sampled_terms(85, 1.1e12, cf=3.2e-12)["enc_reset_e"] == pytest.approx(
        hot["enc_reset_e"] * np.sqrt(2), rel=1e-9)
    assert sampled_terms(85, 2.2e12)["enc_integrator_e"] == pytest.approx(
        hot["enc_integrator_e"] / 2, rel=1e-9)


def test_total_and_printer():
    result = estimate(1000.0, 85, 1.1e12, extra={"enc_ota_e": 300.0})
    expected = np.sqrt(sum(value ** 2 for value in result.terms.values()))
    assert list(result.terms) == ["enc_noise_e", "enc_reset_e", "enc_level_shift_e",
                                  "enc_integrator_e", "enc_ota_e"]
    assert result.total == pytest.approx(expected, rel=1e-12)
    assert result.total == pytest.approx(np.sqrt(1000 ** 2 + 555.17 ** 2 + 369.60 ** 2
                                                 + 1151.81 ** 2 + 300 ** 2), rel=1e-4)
    text = io.StringIO()
    print_estimate(result, text)
    lines = text.getvalue().splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert set(figures) == set(result.terms) | {"enc_e"}
    assert float(figures["enc_e"]) == pytest.approx(result.total, rel=1e-5)
    assert lines[-1] == ESTIMATE_NOTE and "=" not in ESTIMATE_NOTE


def test_bad_inputs():
    psd = output_noise(SERIES, PARALLEL)
    with pytest.raises(EncError, match="differ in length"):
        noise_enc(FREQUENCY[:-1], psd, TRANSFER, TIME, WEIGHT)
    with pytest.raises(EncError, match="noise must be above zero"):
        noise_enc(FREQUENCY, 0 * psd, TRANSFER, TIME, WEIGHT)
    with pytest.raises(EncError, match="rise strictly"):
        noise_enc(FREQUENCY[::-1], psd, TRANSFER, TIME, WEIGHT)
    with pytest.raises(EncError, match="not finite"):
        noise_enc(FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, psd), TRANSFER, TIME, WEIGHT)
    with pytest.raises(EncError, match="zero everywhere"):
        noise_enc(FREQUENCY, psd, TRANSFER, TIME, 0 * WEIGHT)
    with pytest.raises(EncError, match="ends at 20.0% of its peak"):
        noise_enc(FREQUENCY, psd, TRANSFER, TIME, [0.0, 1.0, 0.2])
    with pytest.raises(EncError, match="gain must be"):
        sampled_terms(85, 0.0)
    with pytest.raises(EncError, match="repeats a name"):
        estimate(1000.0, 85, 1.1e12, extra={"enc_reset_e": 1.0})


def test_estimate_names_its_noise_term():
    result = estimate(1000.0, 27, 1.1e12, noise_name="enc_csa_e")
    assert list(result.terms)[0] == "enc_csa_e"
    assert result.terms["enc_csa_e"] == 1000.0


# Sums of samples a period apart
WHITE = 1e-17


def test_sample_sum_of_white_noise():
    # Samples of white noise are independent: the sum's variance is n times one's.
    band = FREQUENCY[-1] - FREQUENCY[0]
    psd = np.full(len(FREQUENCY), WHITE)
    assert sample_sum_variance(FREQUENCY, psd, 1, PERIOD) == pytest.approx(WHITE * band, rel=1e-6)
    assert sample_sum_variance(FREQUENCY, psd, 8, PERIOD) == pytest.approx(8 * WHITE * band, rel=0.01)


def test_sample_sum_of_slow_noise():
    # Noise far below 1/T is the same in every sample, so the sum's variance is n^2 times one's.
    psd = WHITE / (1 + (FREQUENCY / 1e4) ** 6)
    one = sample_sum_variance(FREQUENCY, psd, 1, PERIOD)
    assert sample_sum_variance(FREQUENCY, psd, 8, PERIOD) == pytest.approx(64 * one, rel=0.01)


@pytest.mark.parametrize("frequency, psd, samples, period", [
    (FREQUENCY[:-1], np.full(len(FREQUENCY), WHITE), 8, PERIOD),
    (FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, WHITE), 8, PERIOD),
    (FREQUENCY, np.where(FREQUENCY > 1e6, -WHITE, WHITE), 8, PERIOD),
    (FREQUENCY[::-1], np.full(len(FREQUENCY), WHITE), 8, PERIOD),
    (FREQUENCY, np.full(len(FREQUENCY), WHITE), 0, PERIOD),
    (FREQUENCY, np.full(len(FREQUENCY), WHITE), 2.5, PERIOD),
    (FREQUENCY, np.full(len(FREQUENCY), WHITE), 8, 0.0),
])
def test_sample_sum_refuses_garbled_input(frequency, psd, samples, period):
    with pytest.raises(EncError):
        sample_sum_variance(frequency, psd, samples, period)
