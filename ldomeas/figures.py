"""Transient figures of the regulator: start-up, load step, bias start-up.

Units are those of the specification rows: V, mV, us, uA, edges. Times in the vectors are in seconds.
"""

import contextlib

import numpy as np

from .errors import MeasureError
from .wave import _series, count_edges, first_rise, high_from, settle_time, window_mean

VOUT_TARGET = 1.2  # V, the regulator's set point
FINAL_WINDOW = 2e-6  # s, VOUT's final value is its mean over the last 2 us
IQ_WINDOW = 10e-6  # s, the quiescent current is the mean VIN current over the last 10 us
SETTLE_TOL = 0.01  # VOUT within 1% of its final value
STEP_BEFORE = 1e-6  # s, VOUT before a load step is its mean over the 1 us before it
BIAS_TOL = 0.05  # the bias current within 5% of its final value
VIN_UP = 0.95  # VIN is up at 95% of its final value


def startup_figures(t, vout, cal_done, bits, ivin, vddaon=1.2):
    """The figures of a start-up run whose VIN ramp starts at t = 0.

    - vout_peak_v: max VOUT over the run.
    - vout_err_mv: |VOUT_final - 1.2 V| in mV, VOUT_final the mean of VOUT over the last 2 us.
    - settle_us: the later of (a) the time from which CAL_DONE stays above VDDAON/2 to the end and (b) the time from
      which |VOUT - VOUT_final| <= 1% of VOUT_final holds to the end; in us from t = 0.
    - trim_moves: number of 0/1 changes (threshold VDDAON/2) on all trim bits after CAL_DONE first rises above
      VDDAON/2; the state at the first sample at or after that rise is the reference.
    - iq_ua: mean VIN current over the last 10 us in uA, positive into the circuit; ivin is the VIN source's
      current i(vvin), negative when the source delivers (ngspice's sign).
    vddaon is a number or a waveform of the always-on supply (the threshold then follows it sample by sample).
    """
    t, vout, cal_done, ivin = _series(t, vout, cal_done, ivin)
    half = np.broadcast_to(np.asarray(vddaon, dtype=float) / 2, t.shape)
    if not np.all(half > 0):
        raise MeasureError("VDDAON is not positive, so the logic threshold VDDAON/2 is meaningless")
    if not bits:
        raise MeasureError("no trim bits given")
    end = t[-1]
    with _about("VOUT's final value"):
        final = window_mean(t, vout, end - FINAL_WINDOW, end)
    with _about("CAL_DONE (minus VDDAON/2)"):
        t_cal = high_from(t, cal_done - half, 0.0)
        t_rise = first_rise(t, cal_done - half, 0.0)
    with _about(f"VOUT settling to 1% of {final:.4g} V"):
        t_vout = settle_time(t, vout, final, SETTLE_TOL)
    moves = sum(count_edges(t, np.asarray(bit, dtype=float) - half, 0.0, t_rise) for bit in bits)
    with _about("the VIN current"):
        iq = -window_mean(t, ivin, end - IQ_WINDOW, end)
    return {
        "settle_us": max(t_cal, t_vout) * 1e6,
        "vout_peak_v": float(np.max(vout)),
        "trim_moves": int(moves),
        "vout_err_mv": abs(final - VOUT_TARGET) * 1e3,
        "iq_ua": iq * 1e6,
    }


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
    if not vin[-1] > 0:
        raise MeasureError(f"VIN ends at {vin[-1]:g} V, so it never comes up")
    t_vin = first_rise(t, vin, VIN_UP * vin[-1]) if vin[0] < VIN_UP * vin[-1] else float(t[0])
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
