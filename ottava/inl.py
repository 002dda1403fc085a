"""Integral nonlinearity from a charge sweep."""

from dataclasses import dataclass

import numpy as np


class InlError(ValueError):
    pass


@dataclass
class Linearity:
    inl_pct: float
    gain: float
    offset: float
    full_scale: float
    worst_charge: float
    worst_residual: float
    residuals: np.ndarray


def inl(charge, output, full_scale=None):
    """Least-squares line of output against charge, and its largest residual in percent of full scale.

    The full scale is the fitted swing from zero charge to the largest charge
    unless one is given. The worst residual keeps its sign.
    """
    charge = np.asarray(charge, dtype=float)
    output = np.asarray(output, dtype=float)
    if charge.ndim != 1 or charge.shape != output.shape:
        raise InlError(f"charges ({charge.shape}) and outputs ({output.shape}) differ in length")
    if len(charge) < 3:
        raise InlError(f"{len(charge)} points are too few for a line and its residuals")
    if not (np.all(np.isfinite(charge)) and np.all(np.isfinite(output))):
        raise InlError("a charge or output is not finite")
    if np.ptp(charge) == 0:
        raise InlError("every point has the same charge")

    # Fit
    gain, offset = np.polyfit(charge, output, 1)
    residuals = output - (gain * charge + offset)

    # Full scale
    if full_scale is None:
        full_scale = gain * charge[np.argmax(np.abs(charge))]
    full_scale = abs(float(full_scale))
    if not (np.isfinite(full_scale) and full_scale > 0):
        raise InlError(f"the full scale must be finite and above zero, not {full_scale}")

    worst = int(np.argmax(np.abs(residuals)))
    return Linearity(
        inl_pct=float(abs(residuals[worst]) / full_scale * 100),
        gain=float(gain),
        offset=float(offset),
        full_scale=full_scale,
        worst_charge=float(charge[worst]),
        worst_residual=float(residuals[worst]),
        residuals=residuals,
    )
