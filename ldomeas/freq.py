"""Frequency-domain figures: Middlebrook loop gain, phase margin, PSRR."""

import numpy as np

from .errors import MeasureError

LOW_PHASE_LIMIT = 120.0  # deg: |phase of T| at the lowest frequency beyond this means the sign of T is wrong


def _sweep(f, *hs):
    """f as a strictly ascending positive float array, hs as complex arrays of its length, all finite."""
    f = np.asarray(f, dtype=float)
    hs = [np.asarray(h, dtype=complex) for h in hs]
    if f.ndim != 1 or len(f) < 2:
        raise MeasureError(f"a sweep needs at least 2 frequencies, not {f.size}")
    if any(h.shape != f.shape for h in hs):
        raise MeasureError(f"the sweep has {len(f)} frequencies and a response has {[h.size for h in hs]}")
    if not (f[0] > 0 and np.all(np.diff(f) > 0)):
        raise MeasureError("the frequencies are not positive and strictly ascending")
    if not all(np.all(np.isfinite(a)) for a in (f, *hs)):
        raise MeasureError("a response holds a value that is not finite")
    return (f, *hs)


def middlebrook(tv, ti):
    """Loop gain from Middlebrook's double injection at one point of the loop:

        T = (Tv*Ti - 1) / (Tv + Ti + 2)

    with Tv the voltage-injection ratio and Ti the current-injection ratio (complex, over frequency), each formed
    with the sign that makes T >> 1 at low frequency for negative feedback. Exact whatever the impedance ratio at
    the injection point: with Tv = T(1+a)+a and Ti = T(1+1/a)+1/a it returns T.
    """
    tv, ti = np.asarray(tv, dtype=complex), np.asarray(ti, dtype=complex)
    if tv.shape != ti.shape:
        raise MeasureError(f"Tv has {tv.size} points and Ti {ti.size}")
    den = tv + ti + 2
    if np.any(den == 0):
        raise MeasureError("Tv + Ti + 2 is 0 at some frequency")
    return (tv * ti - 1) / den


def phase_margin(f, T):
    """Phase margin and crossover of a loop gain T(f) (T >> 1 at low frequency for negative feedback).

    The phase of T is unwrapped from the lowest frequency up, with the lowest frequency's phase in (-180, 180] deg.
    The crossover fc is where |T| goes down through 1, interpolated linearly in log f against log |T|; if |T|
    crosses 1 several times, the last downward crossing is used. PM = 180 + phase(T) at fc, the phase
    interpolated linearly in log f. Returns (pm_deg, fc_hz, crossings), crossings the count of all crossings of
    |T| = 1 (up and down), so that a caller can report more than one. Raises MeasureError if |T| never goes down
    through 1, or if the phase at the lowest frequency is beyond +-120 deg (the sign of T is wrong).
    """
    f, T = _sweep(f, T)
    if np.any(T == 0):
        raise MeasureError("T is 0 at some frequency")
    gain = np.log10(np.abs(T))
    phase = np.degrees(np.unwrap(np.angle(T)))
    phase -= 360.0 * np.ceil((phase[0] - 180.0) / 360.0)
    if abs(phase[0]) > LOW_PHASE_LIMIT:
        raise MeasureError(f"the phase of T at {f[0]:g} Hz is {phase[0]:.1f} deg: not a negative-feedback loop gain "
                           "with T >> 1 at low frequency (check the sign of Tv and Ti)")
    above = gain > 0
    down = np.nonzero(above[:-1] & ~above[1:])[0]
    crossings = int(np.count_nonzero(above[:-1] != above[1:]))
    if down.size == 0:
        raise MeasureError(f"|T| never goes down through 1 (from {abs(T[0]):.4g} to {abs(T[-1]):.4g})")
    k = down[-1]
    x = np.log10(f)
    frac = gain[k] / (gain[k] - gain[k + 1])
    fc = 10 ** (x[k] + frac * (x[k + 1] - x[k]))
    pm = 180.0 + phase[k] + frac * (phase[k + 1] - phase[k])
    return float(pm), float(fc), crossings


def psrr_db(f, h, f0):
    """Power-supply rejection at f0 in dB: -20 log10 |h(f0)|, h = vout/vin complex over f, the dB values
    interpolated linearly in log f. Raises MeasureError if f0 is outside the sweep or h is 0."""
    f, h = _sweep(f, h)
    if not f[0] * (1 - 1e-9) <= f0 <= f[-1] * (1 + 1e-9):
        raise MeasureError(f"{f0:g} Hz is outside the sweep {f[0]:g} to {f[-1]:g} Hz")
    if np.any(h == 0):
        raise MeasureError("h is 0 at some frequency")
    db = 20 * np.log10(np.abs(h))
    return float(-np.interp(np.log10(f0), np.log10(f), db))
