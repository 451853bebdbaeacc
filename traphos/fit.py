import numpy as np


class FitError(ValueError):
    pass


def line(x, y):
    """Least-squares slope and intercept."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size != y.size or x.size < 2:
        raise FitError("need two or more (x, y) pairs of equal length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("values that are not finite")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def linearity_pct(x, y):
    """Largest departure from the best-fit line, in percent of the line's span."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 3:
        raise FitError("need three or more points")
    slope, intercept = line(x, y)
    span = abs(slope) * (x.max() - x.min())
    if span == 0:
        raise FitError("the best-fit line has no span")
    return float(np.max(np.abs(y - (slope * x + intercept))) / span * 100)


def min_rise(values):
    """Smallest rise between neighbours, negative where a value falls."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise FitError("need two or more values")
    return float(np.min(np.diff(values)))


def error_pct(value, reference):
    """Signed departure of value from reference, in percent of reference."""
    value = float(value)
    reference = float(reference)
    if not (np.isfinite(value) and np.isfinite(reference)) or reference == 0:
        raise FitError("need a finite value and a finite, non-zero reference")
    return 100 * (value / reference - 1)
