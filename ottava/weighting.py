"""Weighting function from charge impulses at stepped delays."""

from dataclasses import dataclass

import numpy as np

PERIOD = 19.27e-9


class WeightingError(ValueError):
    pass


@dataclass
class WeightingFunction:
    time: np.ndarray
    weight: np.ndarray
    peak_time: float
    peak_output: float
    peak_value: float
    rise_periods: float
    fall_periods: float
    rising_slope: float
    falling_slope: float
    period: float


def measure(delay, output, charge, baseline=None, period=PERIOD):
    """Weighting function from impulse delays (s) and the output for each (V).

    The charge is the impulse's magnitude in coulombs. The peak value is in volts
    a coulomb, and the slopes are of the peak-normalised function, in 1/s.
    """
    delay = np.asarray(delay, dtype=float)
    output = np.asarray(output, dtype=float)
    if delay.ndim != 1 or delay.shape != output.shape:
        raise WeightingError(f"delays ({delay.shape}) and outputs ({output.shape}) differ in length")
    if len(delay) < 5:
        raise WeightingError(f"{len(delay)} impulses are too few for a weighting function")
    if baseline is not None:
        output = output - np.asarray(baseline, dtype=float)
    if not (np.all(np.isfinite(delay)) and np.all(np.isfinite(output))):
        raise WeightingError("a delay, output or baseline is not finite")
    if not charge > 0:
        raise WeightingError(f"the impulse charge is given as a magnitude above zero, not {charge}")
    if not period > 0:
        raise WeightingError(f"the clock period must be above zero, not {period}")

    order = np.argsort(delay, kind="stable")
    delay = delay[order]
    output = output[order]
    if np.any(np.diff(delay) <= 0):
        raise WeightingError("two impulses share a delay")

    # Peak
    peak = int(np.argmax(np.abs(output)))
    if output[peak] == 0:
        raise WeightingError("the output is zero for every delay")
    weight = output / output[peak]
    if peak == 0 or peak == len(delay) - 1:
        raise WeightingError("the peak is at the first or last delay, so one side is missing")

    # Crossings
    rise_low = _crossing(delay, weight, peak, 0.1, rising=True)
    rise_high = _crossing(delay, weight, peak, 0.9, rising=True)
    fall_high = _crossing(delay, weight, peak, 0.9, rising=False)
    fall_low = _crossing(delay, weight, peak, 0.1, rising=False)
    rise_time = rise_high - rise_low
    fall_time = fall_low - fall_high

    return WeightingFunction(
        time=delay,
        weight=weight,
        peak_time=float(delay[peak]),
        peak_output=float(output[peak]),
        peak_value=float(output[peak] / charge),
        rise_periods=rise_time / period,
        fall_periods=fall_time / period,
        rising_slope=0.8 / rise_time,
        falling_slope=-0.8 / fall_time,
        period=period,
    )


def drift_baseline(empty_position, empty_reading, position):
    """Baseline under each impulse crossing, interpolated between the empty crossings around it.

    Positions place the crossings in the run, as crossing numbers or start times,
    and the readings are the empty crossings' outputs. The empty crossings must
    bracket every impulse crossing, because a drift is not extrapolated.
    """
    empty_position = np.asarray(empty_position, dtype=float)
    empty_reading = np.asarray(empty_reading, dtype=float)
    position = np.asarray(position, dtype=float)
    if empty_position.ndim != 1 or empty_position.shape != empty_reading.shape:
        raise WeightingError(f"empty positions ({empty_position.shape}) and readings "
                             f"({empty_reading.shape}) differ in length")
    if position.ndim != 1:
        raise WeightingError("the impulse positions are not a list")
    if len(empty_position) < 2:
        raise WeightingError(f"{len(empty_position)} empty crossings cannot follow a drift; "
                             "two at least, before and after the impulses")
    for name, values in (("empty position", empty_position), ("empty reading", empty_reading),
                         ("impulse position", position)):
        if not np.all(np.isfinite(values)):
            raise WeightingError(f"an {name} is not finite")
    if np.any(np.diff(empty_position) <= 0):
        raise WeightingError("the empty crossings' positions must rise strictly")
    if np.any(np.isin(position, empty_position)):
        raise WeightingError("an impulse crossing is also an empty one")
    outside = (position < empty_position[0]) | (position > empty_position[-1])
    if np.any(outside):
        raise WeightingError(f"impulse crossings at {position[outside].tolist()} lie outside the "
                             f"empty crossings ({empty_position[0]:g} to {empty_position[-1]:g})")
    return np.interp(position, empty_position, empty_reading)


def is_quasi_triangular(weighting, rise_min=2.0, fall_min=6.0):
    """True if the 10-90 % rise and fall, in periods, are at least rise_min and fall_min."""
    return weighting.rise_periods >= rise_min and weighting.fall_periods >= fall_min


def _crossing(time, weight, peak, level, rising):
    # The crossing nearest the peak, from the last sample below the level on that side.
    if rising:
        below = np.nonzero(weight[:peak] < level)[0]
        if len(below) == 0:
            raise WeightingError(
                f"the rising side never falls below {level:.0%} of the peak; start the delays earlier"
            )
        first = below[-1]
        second = first + 1
    else:
        below = np.nonzero(weight[peak + 1:] < level)[0]
        if len(below) == 0:
            raise WeightingError(
                f"the falling side never falls below {level:.0%} of the peak; end the delays later"
            )
        second = peak + 1 + below[0]
        first = second - 1
    fraction = (level - weight[first]) / (weight[second] - weight[first])
    return float(time[first] + fraction * (time[second] - time[first]))
