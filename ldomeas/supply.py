"""Figures of the supply-order benches: VIN with VDDAON absent, VDDAON late or lost, VREF late.

Units are those of the rows: V, mV, us, counts. Times in the vectors are in seconds. Each function raises
MeasureError when the event it measures is not in the run or its signal never does what the figure needs.
"""

import numpy as np

from .errors import MeasureError
from .figures import SETTLE_TOL
from .wave import _series, settle_time

VIN_DEFINED = 1.0  # V: from here on every VIN-side control must sit in its safe state
SAFE_TOL = 0.1  # a control is safe within 10% of VIN of its safe rail
SUPPLY_GOOD = 0.95  # VDDAON or VREF is up at 95% of its final value
GATE_HOLD = 0.1  # V: the pass gate is held when within 0.1 V of VIN


def powerup_figures(t, vin, vout, controls):
    """A VIN ramp with VDDAON absent.

    controls: {name: (waveform, safe)} with safe "high" (at VIN) or "low" (at 0).
    - pu_unsafe_n: how many controls leave their safe rail by more than SAFE_TOL x VIN at some sample where VIN is
      at or above VIN_DEFINED.
    - pu_vout_max_mv: the highest VOUT over the run, in mV.
    - pu_worst_off_pct: the largest departure of any control from its safe rail with VIN at or above VIN_DEFINED,
      in % of VIN (an analog figure beside the count: mismatch moves it).
    The names of the unsafe controls come back as notes."""
    t, vin, vout = _series(t, vin, vout)
    if not controls:
        raise MeasureError("no controls given")
    up = vin >= VIN_DEFINED
    if not np.any(up):
        raise MeasureError(f"VIN never reaches {VIN_DEFINED:g} V (it ends at {vin[-1]:.4g} V)")
    unsafe, worst = [], 0.0
    for name, (wave, safe) in controls.items():
        v = np.asarray(wave, dtype=float)
        if v.shape != t.shape or not np.all(np.isfinite(v)):
            raise MeasureError(f"control {name}: {v.shape[0] if v.ndim else 0} samples for {t.size}, or not finite")
        if safe == "high":
            off = vin - v
        elif safe == "low":
            off = v
        else:
            raise MeasureError(f"control {name}: safe state {safe!r} is neither 'high' nor 'low'")
        if np.any(off[up] > SAFE_TOL * vin[up]):
            unsafe.append(name)
        worst = max(worst, float(np.max(off[up] / vin[up])) * 100)
    figures = {"pu_unsafe_n": len(unsafe), "pu_vout_max_mv": float(np.max(vout)) * 1e3, "pu_worst_off_pct": worst}
    return figures, [f"note: {name} leaves its safe state with VIN above {VIN_DEFINED:g} V" for name in unsafe]


def _fall_time(t, v, level, k0=0):
    """The first time at or after sample k0 where v falls below level (interpolated); None if never."""
    below = v[k0:] < level
    k = np.nonzero(below)[0]
    if k.size == 0:
        return None
    j = k0 + int(k[0])
    if j == 0:
        return float(t[0])
    return float(t[j - 1] + (v[j - 1] - level) / (v[j - 1] - v[j]) * (t[j] - t[j - 1]))


def supply_up(t, v, final, after=None, what="the supply"):
    """The time v first reaches SUPPLY_GOOD x final from below (at or after `after`); MeasureError if never."""
    t, v = _series(t, v)
    if not final > 0:
        raise MeasureError(f"{what}: its final value {final:g} is not positive")
    level = SUPPLY_GOOD * final
    k0 = 0 if after is None else int(np.searchsorted(t, after))
    below = np.nonzero(v[k0:] < level)[0]
    if below.size == 0:
        raise MeasureError(f"{what} is up from the start: no late arrival in this run")
    j0 = k0 + int(below[0])
    above = np.nonzero(v[j0:] >= level)[0]
    if above.size == 0:
        raise MeasureError(f"{what} never reaches {level:.4g} V")
    j = j0 + int(above[0])
    return float(t[j - 1] + (level - v[j - 1]) / (v[j] - v[j - 1]) * (t[j] - t[j - 1]))


def settled_after(t, vout, cal_done, half, t0):
    """From t0: the later of CAL_DONE rising for good (above half, to the end) and VOUT settling within 1% of its
    final value (the startup figures' own final value), in us after t0."""
    t, vout, cal_done = _series(t, vout, cal_done)
    high = cal_done > half
    if not high[-1]:
        raise MeasureError("CAL_DONE is low at the end of the run")
    low = np.nonzero(~high & (t >= t0))[0]
    if low.size == 0:
        raise MeasureError(f"CAL_DONE never goes low after {t0 * 1e6:.4g} us: no new calibration")
    k = int(low[-1])
    t_cal = float(t[k] + (half - cal_done[k]) / (cal_done[k + 1] - cal_done[k]) * (t[k + 1] - t[k]))
    final = float(np.mean(vout[t >= t[-1] - 2e-6]))
    t_vout = settle_time(t, vout, final, SETTLE_TOL, t_start=t0)
    return (max(t_cal, t_vout) - t0) * 1e6


def strobes(t, stb, half, t0=None, t1=None):
    """The number of strobe pulses (rises of stb through half) between t0 and t1 (None: the run's ends)."""
    t, stb = _series(t, stb)
    high = stb > half
    rises = np.nonzero(~high[:-1] & high[1:])[0] + 1
    times = t[rises]
    keep = np.ones(times.shape, dtype=bool)
    if t0 is not None:
        keep &= times >= t0
    if t1 is not None:
        keep &= times < t1
    return int(np.count_nonzero(keep))


def aon_late_figures(t, vout, vddaon, cal_done, vdd_aon):
    """VDDAON arriving late, VIN up.
    - aon_vout_before_mv: the highest VOUT before VDDAON reaches 95% of vdd_aon, in mV.
    - aon_settle_us: from that moment, CAL_DONE high for good and VOUT within 1%, in us."""
    t, vout, vddaon, cal_done = _series(t, vout, vddaon, cal_done)
    t_up = supply_up(t, vddaon, vdd_aon, what="VDDAON")
    before = t < t_up
    return {"aon_vout_before_mv": float(np.max(vout[before])) * 1e3,
            "aon_settle_us": settled_after(t, vout, cal_done, vdd_aon / 2, t_up)}


def aon_loss_figures(t, vin, gate, vout, vddaon, cal_done, stb, vdd_aon):
    """VDDAON lost for a while in RUN, VIN up.
    - loss_gate_us: from VDDAON falling below 95% of vdd_aon to the pass gate coming within GATE_HOLD of VIN for
      good (until VDDAON is back at 95%), in us.
    - loss_strobes: strobe pulses after VDDAON is back (a new calibration has six).
    - loss_settle_us: from VDDAON back at 95%, CAL_DONE high for good and VOUT within 1%, in us."""
    t, vin, gate, vout, vddaon, cal_done, stb = _series(t, vin, gate, vout, vddaon, cal_done, stb)
    level = SUPPLY_GOOD * vdd_aon
    t_lost = _fall_time(t, vddaon, level)
    if t_lost is None:
        raise MeasureError("VDDAON never falls below 95%: no loss in this run")
    if not np.any((cal_done > vdd_aon / 2) & (t < t_lost)):
        raise MeasureError(f"CAL_DONE is not high before the loss at {t_lost * 1e6:.4g} us: the loss is not in RUN")
    t_back = supply_up(t, vddaon, vdd_aon, after=t_lost, what="VDDAON after the loss")
    during = (t >= t_lost) & (t <= t_back)
    off = np.nonzero((vin - gate > GATE_HOLD) & during)[0]
    if off.size and (off[-1] + 1 >= t.size or t[off[-1] + 1] > t_back):
        raise MeasureError("the pass gate is never held within 0.1 V of VIN while VDDAON is away")
    t_hold = t_lost if off.size == 0 else float(t[off[-1] + 1])
    return {"loss_gate_us": (t_hold - t_lost) * 1e6,
            "loss_strobes": strobes(t, stb, vdd_aon / 2, t0=t_back),
            "loss_settle_us": settled_after(t, vout, cal_done, vdd_aon / 2, t_back)}


def vref_late_figures(t, vout, vref, cal_done, stb, vdd_aon, vref_final=0.6):
    """VREF arriving late, VIN and VDDAON up.
    - vref_early_strobes: strobe pulses before VREF reaches 95% of its final value (the trim must not be taken
      against a missing reference).
    - vref_settle_us: from that moment, CAL_DONE high for good and VOUT within 1%, in us.
    - vref_first_strobe_v: VREF at the first strobe's rise (the trim's first decision is taken against it)."""
    t, vout, vref, cal_done, stb = _series(t, vout, vref, cal_done, stb)
    t_up = supply_up(t, vref, vref_final, what="VREF")
    high = stb > vdd_aon / 2
    rises = np.nonzero(~high[:-1] & high[1:])[0] + 1
    if rises.size == 0:
        raise MeasureError("no strobe in the run: no calibration")
    return {"vref_early_strobes": strobes(t, stb, vdd_aon / 2, t1=t_up),
            "vref_settle_us": settled_after(t, vout, cal_done, vdd_aon / 2, t_up),
            "vref_first_strobe_v": float(vref[rises[0]])}



def dropout_figures(t, vin, vout, t_dip):
    """A VIN dropout at t_dip with VOUT regulated before it.
    - dropout_peak_v: the highest VOUT from t_dip to the end.
    - dropout_min_v: the lowest VOUT from t_dip to the end.
    - dropout_before_v: VOUT just before t_dip (the regulated level the run starts from)."""
    t, vin, vout = _series(t, vin, vout)
    if not t[0] < t_dip < t[-1]:
        raise MeasureError(f"the dropout at {t_dip * 1e6:.4g} us is not inside the run")
    after = t >= t_dip
    if not np.any(vin[after] < 0.5 * np.interp(t_dip, t, vin)):
        raise MeasureError("VIN never drops below half its level: no dropout in this run")
    return {"dropout_peak_v": float(np.max(vout[after])), "dropout_min_v": float(np.min(vout[after])),
            "dropout_before_v": float(np.interp(t_dip, t, vout))}
