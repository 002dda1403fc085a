"""Figures printed as "name = number" lines, and the worst of several."""

import math
import numbers
import sys


class FigureError(ValueError):
    pass


def worst(figures, lowest):
    """The (name, value) pair with the lowest value if lowest, else with the highest.

    figures is a dict or a sequence of (name, value) pairs. A tie keeps the first.
    """
    pairs = list(figures.items()) if isinstance(figures, dict) else list(figures)
    if not pairs:
        raise FigureError("no figures to choose the worst from")
    for name, value in pairs:
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise FigureError(f"the figure {name} is {value}, not a finite number")
    chosen = pairs[0]
    for pair in pairs[1:]:
        if (pair[1] < chosen[1]) if lowest else (pair[1] > chosen[1]):
            chosen = pair
    return chosen


def print_figure(name, value, file=None):
    if not math.isfinite(value):
        raise FigureError(f"the figure {name} is {value}")
    print(f"{name} = {value:.6g}", file=file or sys.stdout)
