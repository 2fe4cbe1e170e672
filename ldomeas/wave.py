"""Time-domain helpers: window means, settling, crossings, digital edges, worst-of.

Waveforms are ngspice transient vectors: time t ascending (steps not uniform), values at those times, and the
waveform is taken as linear between samples. Every function raises MeasureError rather than guess.
"""

import math

import numpy as np

from .errors import MeasureError

_trapezoid = getattr(np, "trapezoid", None) or np.trapz


def _series(t, *ys):
    """t and ys as float arrays of one length, t non-decreasing and spanning some time."""
    t = np.asarray(t, dtype=float)
    ys = [np.asarray(y, dtype=float) for y in ys]
    if t.ndim != 1 or len(t) < 2:
        raise MeasureError(f"a waveform needs at least 2 samples, not {t.size}")
    if any(y.shape != t.shape for y in ys):
        raise MeasureError(f"the time vector has {len(t)} samples and a waveform has {[y.size for y in ys]}")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasureError("the time vector does not ascend")
    if not all(np.all(np.isfinite(a)) for a in (t, *ys)):
        raise MeasureError("a waveform holds a value that is not finite")
    return (t, *ys)


def _window(t, y, t0, t1):
    """t and y as series, and the window [t0, t1] clipped to the run; MeasureError if it is empty or lies outside
    the run (by more than 1e-9 of its span)."""
    t, y = _series(t, y)
    slack = 1e-9 * (t[-1] - t[0])
    if not t1 > t0:
        raise MeasureError(f"an empty window [{t0:g}, {t1:g}]")
    if t0 < t[0] - slack or t1 > t[-1] + slack:
        raise MeasureError(f"the window [{t0:g}, {t1:g}] s is not inside the run [{t[0]:g}, {t[-1]:g}] s")
    return t, y, max(t0, t[0]), min(t1, t[-1])


def window_mean(t, y, t0, t1):
    """Time-weighted mean of y over [t0, t1]: (1/(t1-t0)) * integral of y dt, y linear between samples.

    The window must lie inside the run (to 1e-9 of its span); raises MeasureError otherwise.
    """
    t, y, t0, t1 = _window(t, y, t0, t1)
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    yy = np.concatenate([[np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]])
    return float(_trapezoid(yy, tt) / (t1 - t0))


def window_slope(t, y, t0, t1):
    """Least-squares slope of y over [t0, t1], in units of y per second; y linear between samples.

    y is resampled at 2001 even points of the window (exact for a straight line; a sample-weighted fit would lean
    towards wherever the simulator took short steps). The window must lie inside the run; raises MeasureError
    otherwise.
    """
    t, y, t0, t1 = _window(t, y, t0, t1)
    grid = np.linspace(t0, t1, 2001)
    return float(np.polyfit(grid - grid[0], np.interp(grid, t, y), 1)[0])


def settle_time(t, v, final, tol, t_start=0.0):
    """The first time after which |v - final| <= tol*|final| holds to the end of the run.

    The waveform is linear between samples and only its part from t_start on counts; the entry into the band is
    interpolated between the last point outside it and the next one. If the waveform is inside the band from
    t_start on, the answer is t_start (or the first sample, if later). Raises MeasureError if the last sample is outside the band (never settles) or the
    band is empty (final or tol zero).
    """
    t, v = _series(t, v)
    band = abs(tol * final)
    if not band > 0:
        raise MeasureError(f"settling band tol*|final| = {band:g} is empty")
    if not t_start < t[-1]:
        raise MeasureError(f"t_start {t_start:g} is not inside the run (ends {t[-1]:g})")
    if t_start > t[0]:  # the waveform from t_start on, its value there interpolated
        keep = t > t_start
        t, v = np.concatenate([[t_start], t[keep]]), np.concatenate([[np.interp(t_start, t, v)], v[keep]])
    d = v - final
    outside = np.abs(d) > band
    if outside[-1]:
        raise MeasureError(f"never settles: the last value {v[-1]:.6g} is off {final:.6g} by more than {band:.3g}")
    late = np.nonzero(outside)[0]
    if late.size == 0:
        return float(t[0])
    k = late[-1]
    edge = math.copysign(band, d[k])
    frac = (d[k] - edge) / (d[k] - d[k + 1])
    return float(t[k] + frac * (t[k + 1] - t[k]))


def crossing(x, y):
    """The x where y crosses 0, by linear interpolation between the two samples around the sign change.

    A sample exactly at 0 counts as a crossing where the nearest non-zero samples either side have opposite signs,
    or where it is an end of the sweep. Raises MeasureError if y never crosses 0, if it crosses more than once
    (naming the crossings), or if it holds 0 over several samples.
    """
    x, y = _series(x, y)
    if np.any((y[:-1] == 0) & (y[1:] == 0)):
        raise MeasureError("y stays at 0 over several samples, so its crossing is not one point")
    found = []
    for i in range(len(y) - 1):
        if y[i] * y[i + 1] < 0:
            found.append(x[i] + (x[i + 1] - x[i]) * y[i] / (y[i] - y[i + 1]))
    for i in np.nonzero(y == 0)[0]:
        if i == 0 or i == len(y) - 1 or y[i - 1] * y[i + 1] < 0:
            found.append(x[i])
    if not found:
        raise MeasureError(f"y never crosses 0 (from {y.min():.6g} to {y.max():.6g})")
    if len(found) > 1:
        raise MeasureError("y crosses 0 more than once, at " + ", ".join(f"{value:.6g}" for value in sorted(found)))
    return float(found[0])


def _up_crossing(t, v, threshold, k):
    """Interpolated time where v goes from <= threshold at sample k to > threshold at k+1."""
    return float(t[k] + (t[k + 1] - t[k]) * (threshold - v[k]) / (v[k + 1] - v[k]))


def first_rise(t, v, threshold):
    """Time at which v first goes above threshold (interpolated); t[0] if it is above from the start.

    Raises MeasureError if v never goes above threshold.
    """
    t, v = _series(t, v)
    high = v > threshold
    if high[0]:
        return float(t[0])
    rises = np.nonzero(~high[:-1] & high[1:])[0]
    if rises.size == 0:
        raise MeasureError(f"never rises above {threshold:.6g} (highest {v.max():.6g})")
    return _up_crossing(t, v, threshold, rises[0])


def high_from(t, v, threshold):
    """The time from which v stays above threshold to the end of the run (interpolated); t[0] if always above.

    Raises MeasureError if v is not above threshold at the end.
    """
    t, v = _series(t, v)
    low = np.nonzero(v <= threshold)[0]
    if low.size == 0:
        return float(t[0])
    if low[-1] == len(v) - 1:
        raise MeasureError(f"not above {threshold:.6g} at the end of the run ({v[-1]:.6g})")
    return _up_crossing(t, v, threshold, low[-1])


def count_edges(t, v, threshold, t_from):
    """Number of 0/1 changes of the logic state (v > threshold) among the samples at or after t_from.

    The state at the first sample at or after t_from is the reference; a change between that sample and the one
    before is not counted.
    """
    t, v = _series(t, v)
    state = v[t >= t_from] > threshold
    return int(np.count_nonzero(state[1:] != state[:-1]))


def _finite(values):
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to pick a worst from")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"a value is not finite among {values}")
    return values


def worst(values, sense):
    """The worst of values: the largest for a figure with a max limit (sense 'max'), the smallest for one with a
    min limit (sense 'min'). Raises MeasureError on no values or a value that is not finite."""
    values = _finite(values)
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise MeasureError(f"sense must be 'max' or 'min', not {sense!r}")


def worst_abs(values):
    """The worst |value|: max over values of |value| (e.g. worst |VOUT - 1.2 V| over a load sweep)."""
    return max(abs(value) for value in _finite(values))
