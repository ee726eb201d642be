"""Gain and linearity measurements on the held residue."""

import math

import numpy as np


def _points(x, y):
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"residue points are not numbers: {error}") from None
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError("residue and held values must be two lists of equal length")
    if len(x) < 2:
        raise ValueError("a line needs at least two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("residue points must be finite")
    if np.ptp(x) == 0:
        raise ValueError("the residue points are all equal")
    return x, y


def line(x, y):
    """Least-squares slope and intercept of y against x."""
    x, y = _points(x, y)
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def slope(x, y):
    return line(x, y)[0]


def deviation(x, y):
    """Largest distance of a point from the least-squares line, in the unit of y."""
    x, y = _points(x, y)
    gain, offset = line(x, y)
    return float(np.max(np.abs(y - (gain * x + offset))))


def monotonic(x, y):
    """1 when y rises strictly with x, else 0."""
    x, y = _points(x, y)
    order = np.argsort(x)
    return int(bool(np.all(np.diff(y[order]) > 0)))


def steps_pct(gains):
    """Fall of the gain from each code to the next, in percent of the lower code's gain."""
    try:
        gains = [float(g) for g in gains]
    except (TypeError, ValueError) as error:
        raise ValueError(f"gains are not numbers: {error}") from None
    if len(gains) < 2:
        raise ValueError("steps need at least two codes")
    if not all(math.isfinite(g) and g > 0 for g in gains):
        raise ValueError("every gain must be finite and positive")
    return [100.0 * (gains[k] - gains[k + 1]) / gains[k] for k in range(len(gains) - 1)]


def window(x, y, half_span):
    """The points with |x| at most half_span."""
    x, y = _points(x, y)
    keep = np.abs(x) <= half_span * (1 + 1e-9)
    return x[keep], y[keep]
