"""Transient figures of the regulator: start-up, load step, bias start-up.

Units are those of the specification rows: V, mV, us, uA, edges. Times in the vectors are in seconds.
"""

import contextlib

import numpy as np

from .errors import MeasureError
from .wave import _series, _up_crossing, count_edges, first_rise, high_from, settle_time, window_mean, window_slope

VOUT_TARGET = 1.2  # V, the regulator's set point
FINAL_WINDOW = 2e-6  # s, VOUT's final value is its mean over the last 2 us
IQ_WINDOW = 10e-6  # s, the ground current is a mean over the last 10 us
SLOPE_WINDOW = 20e-6  # s, VOUT's slope is fitted over the last 20 us
# mV/ms: VOUT's slowest approach seen at no load (slow_cold) decays with about 130 us, so a VOUT still moving at
# 5 mV/ms is within 0.7 mV of where it settles. A VOUT left above its set point with the pass off falls at the
# minimum load's rate (bleed and divider, 10-14 uA into 1 uF: 10-14 mV/ms) and fails.
SLOPE_MAX = 5.0
SETTLE_TOL = 0.01  # VOUT within 1% of its final value
STEP_BEFORE = 1e-6  # s, VOUT before a load step is its mean over the 1 us before it
BIAS_TOL = 0.05  # the bias current within 5% of its final value
VIN_UP = 0.95  # VIN is up at 95% of its final value
# A kicker's pull is its drain current's mean over 0.5 us: a cut kicker's drain still passes the charge its gate
# edge couples in (a spike of ~0.1 uA for ~0.1 us at fast_hot), a working one holds its pull for about 1 us.
KICK_WINDOW = 0.5e-6  # s
KICK_END = 10e-6  # s, a kicker's current once the bias is up: its largest |current| over the run's last 10 us


def startup_figures(t, vout, cal_done, bits, ivin, iout, vddaon=1.2, en=None):
    """The figures of a start-up run whose VIN ramp starts at t = 0.

    - vout_peak_v: max VOUT over the run.
    - vout_err_mv: |VOUT_final - 1.2 V| in mV, VOUT_final the mean of VOUT over the last 2 us.
    - vout_slope_mv_ms: VOUT's least-squares slope over the last 20 us, in mV/ms. A VOUT still moving faster than
      5 mV/ms is not settled, so its reading is no regulated value: MeasureError (see SLOPE_MAX).
    - settle_us: the later of (a) the time from which CAL_DONE stays above VDDAON/2 to the end and (b) the time from
      which |VOUT - VOUT_final| <= 1% of VOUT_final holds to the end; in us from t = 0.
    - trim_moves: number of 0/1 changes (threshold VDDAON/2) on all trim bits after CAL_DONE first rises above
      VDDAON/2; the state at the first sample at or after that rise is the reference.
    - iq_ua: the ground current, the mean over the last 10 us of the VIN current less the current out of the VOUT
      pin (load and output capacitor), in uA: the macro's own consumption, the quiescent current at no load. ivin
      is the VIN source's current i(vvin), negative when the source delivers (ngspice's sign); iout is positive out
      of the macro.
    - reen_settle_us (only when en is given and EN goes low during the run): from EN's rise after its last fall to
      the later of (a) and (b) above, in us. CAL_DONE must have been low after that fall (the macro went back to
      IDLE), else MeasureError.
    vddaon is a number or a waveform of the always-on supply (the threshold then follows it sample by sample).
    """
    t, vout, cal_done, ivin, iout = _series(t, vout, cal_done, ivin, iout)
    half = np.broadcast_to(np.asarray(vddaon, dtype=float) / 2, t.shape)
    if not np.all(half > 0):
        raise MeasureError("VDDAON is not positive, so the logic threshold VDDAON/2 is meaningless")
    if not bits:
        raise MeasureError("no trim bits given")
    end = t[-1]
    with _about("VOUT's final value"):
        final = window_mean(t, vout, end - FINAL_WINDOW, end)
        slope = window_slope(t, vout, end - SLOPE_WINDOW, end)  # V/s, which is mV/ms
    if abs(slope) > SLOPE_MAX:
        raise MeasureError(f"VOUT still moves at {slope:+.3g} mV/ms over the last {SLOPE_WINDOW * 1e6:g} us (bound "
                           f"{SLOPE_MAX:g} mV/ms): its value at the end of the run, {final:.5g} V, is not a settled one")
    with _about("CAL_DONE (minus VDDAON/2)"):
        t_cal = high_from(t, cal_done - half, 0.0)
        t_rise = first_rise(t, cal_done - half, 0.0)
    with _about(f"VOUT settling to 1% of {final:.4g} V"):
        t_vout = settle_time(t, vout, final, SETTLE_TOL)
    moves = sum(count_edges(t, np.asarray(bit, dtype=float) - half, 0.0, t_rise) for bit in bits)
    with _about("the ground current"):
        iq = -window_mean(t, ivin + iout, end - IQ_WINDOW, end)
    figures = {
        "settle_us": max(t_cal, t_vout) * 1e6,
        "vout_peak_v": float(np.max(vout)),
        "trim_moves": int(moves),
        "vout_err_mv": abs(final - VOUT_TARGET) * 1e3,
        "vout_slope_mv_ms": slope,
        "iq_ua": iq * 1e6,
    }
    if en is not None:
        t_en = _reenabled(t, _series(t, en)[1] - half, cal_done - half)
        if t_en is not None:
            with _about(f"VOUT settling after EN's rise at {t_en * 1e6:.4g} us"):
                t_vout_en = settle_time(t, vout, final, SETTLE_TOL, t_start=t_en)
            figures["reen_settle_us"] = (max(t_cal, t_vout_en) - t_en) * 1e6
    return figures


def _reenabled(t, en, cal_done):
    """The time EN rises after its last fall (en and cal_done are given minus their threshold), or None if EN never
    falls. MeasureError if it never rises again, or if CAL_DONE is not low at some time after the fall."""
    high = en > 0
    falls = np.nonzero(high[:-1] & ~high[1:])[0]
    if falls.size == 0:
        return None
    k = falls[-1]
    rises = np.nonzero(~high[k + 1:-1] & high[k + 2:])[0]
    if rises.size == 0:
        raise MeasureError(f"EN falls at {t[k] * 1e6:.4g} us and never rises again")
    if not np.any(cal_done[k + 1:] <= 0):
        raise MeasureError(f"CAL_DONE stays high after EN falls at {t[k] * 1e6:.4g} us: the macro never went back "
                           "to IDLE")
    j = k + 1 + rises[0]
    return _up_crossing(t, en, 0.0, j)


@contextlib.contextmanager
def _about(what):
    """Say which signal a MeasureError concerns."""
    try:
        yield
    except MeasureError as error:
        raise MeasureError(f"{what}: {error}") from None


def undershoot_mv(t, v, t_step):
    """VOUT undershoot at a load step, in mV: mean of v over [t_step - 1 us, t_step] minus the minimum of v at or
    after t_step. Raises MeasureError if the run does not hold 1 us before the step and some time after it."""
    t, v = _series(t, v)
    if not t_step < t[-1]:
        raise MeasureError(f"the load step at {t_step:g} s is not inside the run (ends {t[-1]:g} s)")
    before = window_mean(t, v, t_step - STEP_BEFORE, t_step)
    after = np.concatenate([[np.interp(t_step, t, v)], v[t > t_step]])
    return (before - float(np.min(after))) * 1e3


def vin_up_time(t, vin):
    """The time VIN first reaches VIN_UP of its final (last) value (the first sample if it starts there)."""
    if not vin[-1] > 0:
        raise MeasureError(f"VIN ends at {vin[-1]:g} V, so it never comes up")
    return first_rise(t, vin, VIN_UP * vin[-1]) if vin[0] < VIN_UP * vin[-1] else float(t[0])


def up_us(t, vin, branches, t_on=0.0):
    """Bias start-up delay in us, and the branch that set it.

    The delay counts from the later of VIN first reaching 95% of its final (last) value and t_on (s, the enable
    step; 0 when the bias is enabled before VIN arrives). branches is a list of (name, current, floor): each current
    (either sign) must end at |final| >= floor (A, > 0), the least that counts as that branch running, and its delay
    is the time from which it stays within 5% of its final value (0 if before the start). A branch that ends under
    its floor never came up within the run: its delay is the time from the start to the end of the run (a lower
    bound), so a dead branch fails a row on this figure instead of passing as "settled at zero". Returns the
    largest delay over the branches and that branch's name."""
    if not branches:
        raise MeasureError("no bias branch to judge")
    t, vin = _series(t, vin)
    t_vin = vin_up_time(t, vin)
    if not t_on < t[-1]:
        raise MeasureError(f"the enable step at {t_on:g} s falls after the end of the run ({t[-1]:g} s)")
    t0 = max(t_vin, float(t_on))
    worst, which = -1.0, None
    for name, current, floor in branches:
        t, current = _series(t, current)
        if not floor > 0:
            raise MeasureError(f"{name}: the floor must be a positive current, not {floor:g} A")
        if abs(current[-1]) < floor:
            delay = max(0.0, float(t[-1]) - t0)
        else:
            delay = max(0.0, settle_time(t, current, current[-1], BIAS_TOL) - t0)
        if delay > worst:
            worst, which = delay, name
    return worst * 1e6, which


def _running_mean_max(t, i, t_from, width):
    """Largest mean of i over a window [a, a + width] inside [t_from, t[-1]], i linear between samples; windows
    start or end on a sample (or at t_from)."""
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
    starts = np.concatenate([[t_from], t[t >= t_from], t[t >= t_from + width] - width])
    starts = starts[starts + width <= t[-1] * (1 + 1e-12)]
    ends = np.minimum(starts + width, t[-1])
    return float(np.max((np.interp(ends, t, charge) - np.interp(starts, t, charge)) / width))


def kick_figures(t, vin, kickers, t_on=0.0):
    """The start-up kickers' own currents: (kick_ramp_na, kick_end_pa, weakest, strongest_end).

    kickers is a list of (name, drain current into the drain, A). kick_ramp_na is, for the weaker kicker, its
    largest drain current as a mean over KICK_WINDOW from t_on (s, the enable step) to the end of the run: each
    kicker must pull, so a cut or a reversed one reads near zero or below it. kick_end_pa is the largest |current|
    of any kicker over the run's last KICK_END, which must start after VIN is up (95% of its final value) and after
    t_on: a kicker left on once the bias runs shows there. Returns nA, pA and the two kickers' names."""
    if not kickers:
        raise MeasureError("no kicker to judge")
    t, vin = _series(t, vin)
    t_vin = vin_up_time(t, vin)
    t_from = max(float(t[0]), float(t_on))
    if not t_from + KICK_WINDOW <= t[-1]:
        raise MeasureError(f"the run ends at {t[-1]:g} s, within {KICK_WINDOW:g} s of the enable at {t_on:g} s")
    t_end = float(t[-1]) - KICK_END
    if not t_end >= max(t_vin, t_from):
        raise MeasureError(f"the run's last {KICK_END * 1e6:g} us start at {t_end:g} s, before VIN is up "
                           f"({t_vin:g} s) or the enable ({t_on:g} s)")
    pulls, ends = [], []
    for name, current in kickers:
        t, current = _series(t, current)
        pulls.append((_running_mean_max(t, current, t_from, KICK_WINDOW), name))
        ends.append((float(np.max(np.abs(current[t >= t_end]))), name))
    weakest, strongest = min(pulls), max(ends)
    return weakest[0] * 1e9, strongest[0] * 1e12, weakest[1], strongest[1]
