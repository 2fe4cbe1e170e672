"""DC figures of the error amplifier: the input where its two outputs balance, and its gain there."""

import numpy as np

from .errors import MeasureError

FIT_HALF = 0.3e-3  # V, the gain is the slope of a straight line fitted over +-0.3 mV of input about the balance
FIT_MIN = 3        # samples the fit needs at the least


def balance_gain(vin, diff):
    """(v_bal, gain) of a DC sweep: vin the swept input (V, either direction), diff = out - dio (V).

    v_bal is the input where diff crosses zero (linear between samples); exactly one crossing must lie in the sweep.
    gain is d(diff)/d(vin) there, signed, from a least-squares line over the samples within FIT_HALF of v_bal.
    Raises MeasureError for mismatched or short vectors, a repeated input, no crossing, or several.
    """
    vin = np.asarray(vin, dtype=float)
    diff = np.asarray(diff, dtype=float)
    if vin.ndim != 1 or vin.shape != diff.shape or len(vin) < FIT_MIN:
        raise MeasureError(f"a sweep needs two vectors of one length (at least {FIT_MIN}), not {vin.shape} and {diff.shape}")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(diff))):
        raise MeasureError("the sweep holds a value that is not finite")
    order = np.argsort(vin, kind="stable")
    vin, diff = vin[order], diff[order]
    if np.any(np.diff(vin) <= 0):
        raise MeasureError("the swept input repeats a value")
    sign = np.sign(diff)
    cross = [k for k in range(len(vin) - 1) if sign[k] != sign[k + 1] and sign[k + 1] != 0 or sign[k] == 0]
    if not cross:
        raise MeasureError(f"out - dio does not cross zero between {vin[0]:g} and {vin[-1]:g} V")
    if len(cross) > 1:
        raise MeasureError(f"out - dio crosses zero {len(cross)} times in the sweep")
    k = cross[0]
    if diff[k] == 0:
        v_bal = vin[k]
    else:
        v_bal = vin[k] - diff[k] * (vin[k + 1] - vin[k]) / (diff[k + 1] - diff[k])
    near = np.abs(vin - v_bal) <= FIT_HALF
    if np.count_nonzero(near) < FIT_MIN:
        raise MeasureError(f"fewer than {FIT_MIN} samples within {FIT_HALF * 1e3:g} mV of the balance: a finer sweep")
    gain = np.polyfit(vin[near], diff[near], 1)[0]
    return float(v_bal), float(gain)
