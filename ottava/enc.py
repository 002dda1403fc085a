"""Equivalent noise charge from .noise spectra and from the sampled kT/C terms."""

import sys
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
ZERO_CELSIUS = 273.15
END_LIMIT = 0.05

ESTIMATE_NOTE = ("enc_e is an estimate: ngspice has no periodic noise analysis "
                 "and its devices are silent in transient")


class EncError(ValueError):
    pass


@dataclass
class EncEstimate:
    terms: dict = field(default_factory=dict)

    @property
    def total(self):
        return float(np.sqrt(sum(value ** 2 for value in self.terms.values())))


def weighting_transform(time, weight, frequency):
    """Fourier transform (s) of a weighting function, linear between its points and zero outside."""
    time = np.asarray(time, dtype=float)
    weight = np.asarray(weight, dtype=float)
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    width = np.diff(time)
    middle = (time[1:] + time[:-1]) / 2
    mean = (weight[1:] + weight[:-1]) / 2
    step = np.diff(weight)

    result = np.empty(len(frequency), dtype=complex)
    for start in range(0, len(frequency), 2048):
        omega = 2 * np.pi * frequency[start:start + 2048, None]
        x = omega * width / 2
        odd = _odd_kernel(x)
        segment = width * (mean * np.sinc(x / np.pi) - 0.5j * step * odd)
        result[start:start + 2048] = np.sum(np.exp(-1j * omega * middle) * segment, axis=1)
    return result


def _odd_kernel(x):
    # (sin x - x cos x) / x^2, by its series where the closed form cancels
    small = np.abs(x) < 1e-3
    safe = np.where(small, 1.0, x)
    exact = (np.sin(safe) - safe * np.cos(safe)) / safe ** 2
    return np.where(small, x / 3 - x ** 3 / 30, exact)


def noise_enc(frequency, output_psd, transfer, time, weight):
    """ENC (electrons) of .noise spectra against a weighting function.

    output_psd is the one-sided noise at the integrator input (V^2/Hz) and transfer
    the magnitude from an input current at the CSA input to that node (V/A), both at
    the given frequencies. The weighting function is normalised to its peak here.
    Only the swept band counts, so the sweep must cover where the integrand lives.
    """
    frequency, output_psd, transfer = _check_spectra(frequency, output_psd, transfer)
    time, weight = _check_weighting(time, weight)
    input_psd = output_psd / transfer ** 2

    # Fine grid
    span = time[-1] - time[0]
    low, high = frequency[0], frequency[-1]
    decades = np.log10(high / low)
    grid = np.geomspace(low, high, max(int(200 * decades), 2))
    linear_step = 1 / (32 * span)
    if high / linear_step > 2e6:
        raise EncError(f"the sweep to {high:.3g} Hz is too wide for a {span:.3g} s weighting function")
    grid = np.union1d(grid, np.arange(low, high, linear_step))
    grid = np.union1d(grid, frequency)

    # Integral
    spectrum = np.exp(PchipInterpolator(np.log(frequency), np.log(input_psd))(np.log(grid)))
    shape = np.abs(weighting_transform(time, weight, grid)) ** 2
    charge_squared = np.trapezoid(spectrum * shape, grid)
    return float(np.sqrt(charge_squared) / ELECTRON)


def sample_sum_variance(frequency, psd, samples, period):
    """Variance (V^2) of the sum of a node's noise taken at samples instants a period apart.

    psd is the one-sided noise at the node (V^2/Hz). The sum weights the spectrum
    by |sum of exp(j 2 pi f k T)|^2, which is samples^2 near zero and multiples of
    1/T and samples on average, so slow noise adds in step and fast noise at random.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if not (frequency.ndim == 1 and frequency.shape == psd.shape and len(frequency) >= 2):
        raise EncError("frequencies and noise differ in length, or hold fewer than two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise EncError("the frequency or the noise is not finite everywhere")
    if not (np.all(frequency > 0) and np.all(psd > 0)):
        raise EncError("the frequency and the noise must be above zero everywhere")
    if np.any(np.diff(frequency) <= 0):
        raise EncError("the frequencies must rise strictly")
    if not (int(samples) == samples and samples >= 1):
        raise EncError(f"the samples must be a whole number of at least one, not {samples}")
    if not (np.isfinite(period) and period > 0):
        raise EncError(f"the period must be above zero, not {period}")

    # Fine grid
    low, high = frequency[0], frequency[-1]
    grid = np.geomspace(low, high, max(int(200 * np.log10(high / low)), 2))
    if samples > 1:
        step = 1 / (32 * samples * period)
        if high / step > 2e6:
            raise EncError(f"the sweep to {high:.3g} Hz is too wide for {samples} samples")
        grid = np.union1d(grid, np.arange(low, high, step))
    grid = np.union1d(grid, frequency)

    # Integral
    spectrum = np.exp(PchipInterpolator(np.log(frequency), np.log(psd))(np.log(grid)))
    phase = np.pi * grid * period
    denominator = np.sin(phase)
    near = np.abs(denominator) < 1e-9
    kernel = np.where(near, float(samples) ** 2,
                      (np.sin(samples * phase) / np.where(near, 1.0, denominator)) ** 2)
    return float(np.trapezoid(spectrum * kernel, grid))


def sampled_terms(temperature, gain, cf=1.6e-12, c1=4e-12, divider=0.95,
                  cs=300e-15, cf_int=1.2e-12, transfers=8):
    """Sampled kT/C terms (electrons) at a temperature in Celsius.

    gain is the chain's output at the peak in volts a coulomb of input charge.
    """
    kelvin = temperature + ZERO_CELSIUS
    gain = abs(gain)
    for name, value in (("temperature", kelvin), ("gain", gain), ("cf", cf), ("c1", c1),
                        ("divider", divider), ("cs", cs), ("cf_int", cf_int)):
        if not (np.isfinite(value) and value > 0):
            raise EncError(f"{name} must be finite and above zero, not {value}")
    if transfers < 1:
        raise EncError(f"the integrator needs at least one transfer, not {transfers}")
    energy = BOLTZMANN * kelvin

    reset = np.sqrt(energy * cf)
    level_shift = np.sqrt(energy / c1) * cf / divider
    integrator_volts = np.sqrt(transfers * 4 * energy * cs / cf_int ** 2 + 2 * energy / cf_int)
    integrator = integrator_volts / gain

    return {
        "enc_reset_e": float(reset / ELECTRON),
        "enc_level_shift_e": float(level_shift / ELECTRON),
        "enc_integrator_e": float(integrator / ELECTRON),
    }


def estimate(noise_e, temperature, gain, extra=None, noise_name="enc_noise_e", **capacitors):
    """Every term in electrons, the .noise term first, then the sampled and extra terms."""
    terms = {noise_name: float(noise_e)}
    terms.update(sampled_terms(temperature, gain, **capacitors))
    for name, value in (extra or {}).items():
        if name in terms or name == "enc_e":
            raise EncError(f"the extra term '{name}' repeats a name")
        terms[name] = float(value)
    for name, value in terms.items():
        if not (np.isfinite(value) and value >= 0):
            raise EncError(f"the term {name} is {value}")
    return EncEstimate(terms)


def print_estimate(result, file=None):
    file = file or sys.stdout
    for name, value in result.terms.items():
        print(f"{name} = {value:.6g}", file=file)
    print(f"enc_e = {result.total:.6g}", file=file)
    print(ESTIMATE_NOTE, file=file)


def _check_spectra(frequency, output_psd, transfer):
    frequency = np.asarray(frequency, dtype=float)
    output_psd = np.asarray(output_psd, dtype=float)
    transfer = np.abs(np.asarray(transfer))
    if not (frequency.ndim == 1 and frequency.shape == output_psd.shape == transfer.shape):
        raise EncError("frequencies, noise and transfer differ in length")
    if len(frequency) < 2:
        raise EncError("the spectra need at least two frequencies")
    for name, values in (("frequency", frequency), ("noise", output_psd), ("transfer", transfer)):
        if not np.all(np.isfinite(values)):
            raise EncError(f"the {name} is not finite everywhere")
        if not np.all(values > 0):
            raise EncError(f"the {name} must be above zero everywhere")
    if np.any(np.diff(frequency) <= 0):
        raise EncError("the frequencies must rise strictly")
    return frequency, output_psd, transfer


def _check_weighting(time, weight):
    time = np.asarray(time, dtype=float)
    weight = np.asarray(weight, dtype=float)
    if not (time.ndim == 1 and time.shape == weight.shape and len(time) >= 3):
        raise EncError("the weighting function needs matching times and weights, three at least")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(weight))):
        raise EncError("the weighting function is not finite everywhere")
    if np.any(np.diff(time) <= 0):
        raise EncError("the weighting function's times must rise strictly")
    peak = weight[np.argmax(np.abs(weight))]
    if peak == 0:
        raise EncError("the weighting function is zero everywhere")
    weight = weight / peak

    # A step at either end would make the series term grow with the top of the sweep.
    ends = max(abs(weight[0]), abs(weight[-1]))
    if ends > END_LIMIT:
        raise EncError(f"the weighting function ends at {ends:.1%} of its peak, above "
                       f"{END_LIMIT:.0%}; extend the delays until it returns to baseline")
    return time, weight
