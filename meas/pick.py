"""meas.pick: the worst-of pick over the points of a row (band points, corners)."""

from __future__ import annotations

import math
from numbers import Real

from .errors import NoFigure


def worst(values: dict, sense: str) -> tuple[str, float]:
    """The worst (key, value) of a row: the smallest for sense 'min' (a lower limit, e.g.
    gain), the largest for sense 'max' (an upper limit, e.g. S11, LO feedthrough).

    Raises NoFigure when the dict is empty or any value is None, not a number, or not
    finite: a point with no figure gives no figure for the row."""
    if sense not in ("min", "max"):
        raise ValueError(f"worst: sense must be 'min' or 'max', got {sense!r}")
    if not values:
        raise NoFigure("worst: no points")
    bad = [k for k, v in values.items()
           if v is None or isinstance(v, bool) or not isinstance(v, Real) or not math.isfinite(v)]
    if bad:
        raise NoFigure(f"worst: no figure at {', '.join(map(str, bad))}")
    pick = min if sense == "min" else max
    key = pick(values, key=lambda k: values[k])
    return key, float(values[key])
