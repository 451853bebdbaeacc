import numpy as np


def running_mean(time, wave, window, points=100):
    """Mean of wave over the window before each instant, on a uniform grid of points per
    window. The first window of the record is dropped."""
    if window <= 0 or time[-1] - time[0] < window:
        raise ValueError(f"settling: a record of {time[-1] - time[0]:g} s is shorter than the {window:g} s window")
    step = window / points
    grid = np.arange(time[0], time[-1], step)
    values = np.interp(grid, time, wave)
    mean = np.convolve(values, np.ones(points) / points, mode="valid")
    return grid[points - 1:], mean


def settling_time(time, wave, start, stop, reference, tolerance=0.02):
    """Time after start from which wave stays within tolerance (a fraction) of reference
    up to stop. Zero if it never leaves the band, None if it is outside at stop."""
    if reference == 0:
        raise ValueError("settling: zero reference")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"settling: fewer than two points from {start:g} to {stop:g} s")
    stamps = time[inside]
    error = np.abs(wave[inside] / reference - 1)
    if not np.all(np.isfinite(error)):
        raise ValueError("settling: wave is not finite")
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == stamps.size - 1:
        return None

    # the band edge between the last point outside and the next one inside
    before, after = error[last], error[last + 1]
    fraction = (before - tolerance) / (before - after)
    return float(stamps[last] + fraction * (stamps[last + 1] - stamps[last]) - start)
