import numpy as np


def vectors(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise ValueError("time and signal must be vectors of equal length, at least two points")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise ValueError("time or signal holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("time vector is not monotonic")
    return t, v


def integral(t, v, points):
    """Integral of v from t[0] to each of points, v taken as linear between samples."""
    steps = np.diff(t)
    cumulative = np.concatenate([[0.0], np.cumsum(steps * (v[1:] + v[:-1]) / 2)])
    index = np.clip(np.searchsorted(t, points, side="right") - 1, 0, t.size - 2)
    offset = points - t[index]
    step = steps[index]
    slope = np.divide(v[index + 1] - v[index], step, out=np.zeros_like(step), where=step > 0)
    return cumulative[index] + v[index] * offset + slope * offset**2 / 2


def cycle_mean(t, v, start, periods, points=256):
    """Mean of v from start, averaged over each of periods in cascade.

    An average over T nulls every harmonic of 1/T, so a cascade over the clock
    period and the tone period leaves neither ripple. The first average is exact
    for v linear between samples, and the others are taken on a grid of points.
    """
    t, v = vectors(t, v)
    periods = [float(period) for period in periods]
    if not periods or min(periods) <= 0:
        raise ValueError("at least one positive period is needed")
    span = sum(periods)
    if start < t[0] or start + span > t[-1]:
        raise ValueError(f"{start:g} to {start + span:g} s is not within the simulated {t[0]:g} to {t[-1]:g} s")

    first, *others = periods
    offsets = np.zeros(1)
    weights = np.ones(1)
    for period in others:
        grid = np.linspace(0.0, period, points)
        share = np.full(points, 1.0 / (points - 1))
        share[[0, -1]] /= 2
        offsets = (offsets[:, None] + grid[None, :]).ravel()
        weights = (weights[:, None] * share[None, :]).ravel()

    begin = start + offsets
    means = (integral(t, v, begin + first) - integral(t, v, begin)) / first
    return float(np.sum(weights * means))


def window_drift(t, v, start, stop, periods):
    """Change of the cycle mean of v across the window from start to stop.

    The means over the first and the last cycle of the window are compared, and
    their difference is scaled from the distance between them to the whole window.
    """
    span = sum(float(period) for period in periods)
    length = stop - start
    if length < 2 * span:
        raise ValueError(f"window of {length:g} s is shorter than two cycles of {span:g} s")
    first = cycle_mean(t, v, start, periods)
    last = cycle_mean(t, v, stop - span, periods)
    return (last - first) * length / (length - span)
