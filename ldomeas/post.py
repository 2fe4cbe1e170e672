"""Figures of the benches, for signoff's `post = "python3 -m ldomeas.post BENCH"`.

Runs in the project root with SIGNOFF_DIR = the run folder that holds the deck's .dat files (or `--dir DIR`).
Prints one line "name = number" for each figure, and nothing of that form otherwise; on any error it prints the
reason on stderr and exits 1, having printed no figure. The column names each entry reads stand at its top, to be
kept in line with the decks' wrdata lines.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import dac
from .amp import balance_gain
from .errors import MeasureError
from .figures import kick_figures, startup_figures, undershoot_mv, up_us
from .freq import middlebrook, phase_margin, psrr_db
from .io import read_params, read_wrdata
from .supply import (SUPPLY_GOOD, aon_late_figures, aon_loss_figures, dropout_figures, powerup_figures,
                     vref_late_figures)
from .trim import code_from_bits, offset_at_crossing

VDDAON_DEFAULT = 1.2  # V, used when neither the file nor the corner gives VDDAON


def startup(folder):
    """startup.dat and startup.par (t_stop = the run's intended end, seconds) -> settle_us, vout_peak_v, trim_moves,
    vout_err_mv, vout_slope_mv_ms, iq_ua, and reen_settle_us when EN goes low during the run. A run whose data end
    before t_stop (the simulator gave up and the deck still wrote what it had) fails."""
    file, par, time, vout, cal, ivin, iout, vddaon, en = ("startup.dat", "startup.par", "time", "v(vout)",
                                                          "v(cal_done)", "i(vvin)", "i(vpin)", "v(vddaon)", "v(en)")
    vin, vref, stb, gate = "v(vin)", "v(vref)", "v(stb)", "v(xldo.gate)"
    bits = [f"v(t{i})" for i in range(6)]
    data = read_wrdata(folder / file, [time, vout, cal, ivin, iout, en, *bits])
    t_stop = read_params(folder / par, ["t_stop"])["t_stop"]
    if not data[time][-1] >= t_stop * (1 - 1e-6):
        raise MeasureError(f"{file} ends at {data[time][-1] * 1e6:.4g} us, before the run's end at {t_stop * 1e6:.4g} "
                           "us: the simulation stopped early")
    notes = []
    if vddaon in data:
        supply = data[vddaon]
    elif os.environ.get("SIGNOFF_VDD_AON"):
        supply = float(os.environ["SIGNOFF_VDD_AON"])
        notes.append(f"note: VDDAON taken from the corner, {supply:g} V (no column {vddaon})")
    else:
        supply = VDDAON_DEFAULT
        notes.append(f"note: VDDAON taken as {supply:g} V (no column {vddaon}, no SIGNOFF_VDD_AON)")
    order = {}
    if vddaon in data and np.min(data[vddaon]) < SUPPLY_GOOD * np.max(data[vddaon]):
        # VDDAON late or lost: the logic threshold is half its final value
        supply = float(data[vddaon][-1])
        columns = read_wrdata(folder / file, [vin, stb, gate])
        if data[vddaon][0] < SUPPLY_GOOD * supply:
            order.update(aon_late_figures(data[time], data[vout], data[vddaon], data[cal], supply))
        else:
            order.update(aon_loss_figures(data[time], columns[vin], columns[gate], data[vout], data[vddaon],
                                          data[cal], columns[stb], supply))
    if vref in data and data[vref][0] < SUPPLY_GOOD * data[vref][-1]:
        d = read_wrdata(folder / file, [vref, stb])
        order.update(vref_late_figures(data[time], data[vout], d[vref], data[cal], d[stb], float(np.max(supply))))
    figures = startup_figures(data[time], data[vout], data[cal], [data[bit] for bit in bits], data[ivin],
                              data[iout], supply, en=data[en])
    figures.update(order)
    return figures, notes


def load_step(folder):
    """load_step.dat and load_step.par (t_step = seconds) -> undershoot_mv."""
    file, par, time, vout, step = "load_step.dat", "load_step.par", "time", "v(vout)", "t_step"
    data = read_wrdata(folder / file, [time, vout])
    t_step = read_params(folder / par, [step])[step]
    return {"undershoot_mv": undershoot_mv(data[time], data[vout], t_step)}, []


def loop(folder):
    """loop_v.dat (tv) and loop_i.dat (ti), complex over frequency -> pm_deg, fc_hz.

    The deck forms the ratios with the sign that makes T >> 1 at low frequency (checked on a behavioural loop,
    tests/cases/ldomeas/loop_case.sp): a 0 V source `vinj x y` (+ on x, the side that feeds the amplifier input;
    - on y, the side driven by the loop) and a current source `iinj 0 y` into y. Voltage run (vinj ac 1, iinj ac 0):
    `let tv = -v(y)/v(x)`. Current run (vinj ac 0, iinj ac 1): `let ix = -i(vinj)` and `let ti = (1 - ix)/ix`.
    """
    file_v, file_i, freq, tv, ti = "loop_v.dat", "loop_i.dat", "frequency", "tv", "ti"
    dv = read_wrdata(folder / file_v, [freq, tv])
    di = read_wrdata(folder / file_i, [freq, ti])
    if dv[freq].shape != di[freq].shape or not np.allclose(dv[freq], di[freq], rtol=1e-9, atol=0):
        raise MeasureError(f"{file_v} and {file_i} are not on the same frequencies")
    pm, fc, crossings = phase_margin(dv[freq], middlebrook(dv[tv], di[ti]))
    notes = [f"note: |T| crosses 1 {crossings} times; the last downward crossing is used"] if crossings > 1 else []
    return {"pm_deg": pm, "fc_hz": fc}, notes


def psrr(folder):
    """psrr.dat, complex h = vout/vin over frequency -> psrr_1k_db, psrr_1m_db."""
    file, freq, h = "psrr.dat", "frequency", "h"
    data = read_wrdata(folder / file, [freq, h])
    return {"psrr_1k_db": psrr_db(data[freq], data[h], 1e3), "psrr_1m_db": psrr_db(data[freq], data[h], 1e6)}, []


# Least current that counts as running, per branch of the bias: half the lowest final current of each branch over
# 72 schematic runs of benches/bias_start.sp at the crossings (ss, tt and ff each with wcs, typical and bcs
# passives; -40 and 125 C; VIN 2.5 and 3.6 V; enabled before VIN and 50 us after it): the beta multiplier's copy xna
# 0.67-1.54 uA, the Vbe/R loop's follower xm1 0.77-1.40 uA, idac 0.80-1.24 uA, alike for the three processes
# (temperature and the passives set the spread). A loop that is dead ends near zero everywhere.
BIAS_FLOORS = {"icore": 0.33e-6, "ictat": 0.38e-6, "ibias": 0.40e-6}


def bias_start(folder):
    """bias_start.dat (VIN, idac, each loop's branch current and each start-up kicker's drain current) and
    bias_start.par (ton = the enable step, s) -> up_us, the latest of the three branches to come up
    (ldomeas.figures.up_us), each judged against its floor; kick_ramp_na and kick_end_pa, the kickers' own currents
    (ldomeas.figures.kick_figures): the weaker kicker's pull after the enable, and the largest kicker current once
    the bias is up."""
    file, par, time, vin, step = "bias_start.dat", "bias_start.par", "time", "v(vin)", "ton"
    names, kickers = ("ibias", "icore", "ictat"), ("ikick1", "ikick2")
    data = read_wrdata(folder / file, [time, vin, *names, *kickers])
    t_on = read_params(folder / par, [step])[step]
    floors = BIAS_FLOORS
    delay, which = up_us(data[time], data[vin], [(n, data[n], floors[n]) for n in names], t_on)
    pull, rest, weakest, strongest = kick_figures(data[time], data[vin], [(k, data[k]) for k in kickers], t_on)
    notes = [f"note: branch {n} ends at {abs(data[n][-1]):.3g} A, under its floor {floors[n]:g} A: it never came up"
             for n in names if abs(data[n][-1]) < floors[n]]
    notes.append(f"note: the last branch to come up is {which}")
    notes.append(f"note: the weaker kicker is {weakest}; the largest current at the end is {strongest}'s")
    return {"up_us": delay, "kick_ramp_na": pull, "kick_end_pa": rest}, notes


def core_gain(folder):
    """core_gain.dat (a DC sweep of inp) and core_gain.par (vref = the other input) -> gain, offset_mv."""
    file, par, vinp, out, dio, vref = "core_gain.dat", "core_gain.par", "v(inp)", "v(out)", "v(dio)", "vref"
    data = read_wrdata(folder / file, [vinp, out, dio])
    ref = read_params(folder / par, [vref])[vref]
    v_bal, gain = balance_gain(data[vinp], data[out] - data[dio])
    return {"gain": gain, "offset_mv": (v_bal - ref) * 1e3}, []


def dac_steps(folder):
    """dac_steps.dat (one sweep walking the seven codes of ldomeas.dac and, within each, the amplifier's input; the
    six trim lines and VDDAON beside them, checked against the code) -> step_max_mv, step_min_mv (largest and smallest step over codes 0..62), step0_mv .. step5_mv (the step that
    sets bit k), lsb_mv (Vos(31) - Vos(33))/2."""
    file, inp, inn, out, dio, code = "dac_steps.dat", "v(inp)", "v(vref)", "v(out)", "v(dio)", "v(code)"
    lines, vddaon = [f"v(t{k})" for k in range(dac.BITS)], "v(vddaon)"
    data = read_wrdata(folder / file, [inp, inn, out, dio, code, *lines, vddaon])
    dac.check_lines(data[code], [data[line] for line in lines], data[vddaon], code_from_bits)
    groups = dac.split_by_code(data[code], data[inp], data[inn], data[out], data[dio])
    extra = sorted(set(groups) - set(dac.CODES))
    if extra:
        raise MeasureError(f"{file} holds code(s) {extra} besides {list(dac.CODES)}")
    vos = {}
    for c, columns in groups.items():
        try:
            vos[c] = offset_at_crossing(*columns)[0]
        except MeasureError as error:
            raise MeasureError(f"{file}, code {c}: out - dio over inp {columns[0].min():.4g}..{columns[0].max():.4g} V: "
                               f"{error}") from None
    steps = dac.carry_steps(vos)
    high, low = dac.worst_steps(steps)
    figures = {"step_max_mv": high * 1e3, "step_min_mv": low * 1e3}
    figures.update({f"step{k}_mv": s * 1e3 for k, s in enumerate(steps)})
    figures["lsb_mv"] = (vos[31] - vos[33]) / 2 * 1e3
    return figures, []


# the VIN-side controls of ldo_top and the state each must hold while VDDAON is absent
SAFE_CONTROLS = {"on_h": "low", "cal_h": "high", "cal_hb": "low", "ssh_h": "low", "ssh_hb": "high", "ssr_h": "high",
                 "ssr_hb": "low", "clk_h": "low", "clk_hb": "high"}


def vin_dropout(folder):
    """vin_dropout.dat and vin_dropout.par (t_stop, t_dip) -> dropout_peak_v, dropout_min_v, dropout_before_v
    (ldomeas.supply.dropout_figures)."""
    file, par, time, vin, vout = "vin_dropout.dat", "vin_dropout.par", "time", "v(vin)", "v(vout)"
    data = read_wrdata(folder / file, [time, vin, vout])
    params = read_params(folder / par, ["t_stop", "t_dip"])
    if not data[time][-1] >= params["t_stop"] * (1 - 1e-6):
        raise MeasureError(f"{file} ends at {data[time][-1] * 1e6:.4g} us, before the run's end")
    return dropout_figures(data[time], data[vin], data[vout], params["t_dip"]), []


def aon_shifters(folder):
    """aon_shifters.dat (ldo_aon and the five shifters alone, VIN ramped with VDDAON absent) and aon_shifters.par
    (t_stop) -> pu_unsafe_n (ldomeas.supply.powerup_figures)."""
    file, par, time, vin, vout = "aon_shifters.dat", "aon_shifters.par", "time", "v(vin)", "v(vout)"
    columns = {name: f"v({name})" for name in SAFE_CONTROLS}
    data = read_wrdata(folder / file, [time, vin, vout, *columns.values()])
    t_stop = read_params(folder / par, ["t_stop"])["t_stop"]
    if not data[time][-1] >= t_stop * (1 - 1e-6):
        raise MeasureError(f"{file} ends at {data[time][-1] * 1e6:.4g} us, before the run's end")
    figures, notes = powerup_figures(data[time], data[vin], data[vout],
                                     {name: (data[col], SAFE_CONTROLS[name]) for name, col in columns.items()})
    return {"pu_unsafe_n": figures["pu_unsafe_n"], "pu_worst_off_pct": figures["pu_worst_off_pct"]}, notes


def aon_powerup(folder):
    """aon_powerup.dat (a VIN ramp with VDDAON absent) and aon_powerup.par (t_stop; dc_vout_v and dc_gate_drop_v,
    the operating point with VIN up) -> pu_unsafe_n, pu_vout_max_mv (ldomeas.supply.powerup_figures), dc_vout_mv
    and dc_gate_drop_mv (VIN - gate)."""
    file, par, time, vin, vout = "aon_powerup.dat", "aon_powerup.par", "time", "v(vin)", "v(vout)"
    columns = {name: f"v(xldo.{name})" for name in SAFE_CONTROLS}
    data = read_wrdata(folder / file, [time, vin, vout, *columns.values()])
    params = read_params(folder / par, ["t_stop"])
    if not data[time][-1] >= params["t_stop"] * (1 - 1e-6):
        raise MeasureError(f"{file} ends at {data[time][-1] * 1e6:.4g} us, before the run's end")
    figures, notes = powerup_figures(data[time], data[vin], data[vout],
                                     {name: (data[col], SAFE_CONTROLS[name]) for name, col in columns.items()})
    if "dc_vout_v" in params or "dc_gate_drop_v" in params:  # the resting level, written by the 10 us ramp's run
        rest = read_params(folder / par, ["dc_vout_v", "dc_gate_drop_v"])
        figures["dc_vout_mv"] = rest["dc_vout_v"] * 1e3
        figures["dc_gate_drop_mv"] = rest["dc_gate_drop_v"] * 1e3
    return figures, notes


ENTRIES = {"startup": startup, "load_step": load_step, "loop": loop, "psrr": psrr, "bias_start": bias_start,
           "dac_steps": dac_steps, "core_gain": core_gain, "aon_powerup": aon_powerup,
           "aon_shifters": aon_shifters, "vin_dropout": vin_dropout}


def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if not np.isfinite(value):
        raise MeasureError(f"a figure is not finite ({value})")
    return f"{value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ldomeas.post", description=__doc__.split("\n")[0])
    parser.add_argument("bench", choices=sorted(ENTRIES))
    parser.add_argument("--dir", help="the run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    where = args.dir or os.environ.get("SIGNOFF_DIR")
    try:
        if not where:
            raise MeasureError("no run folder: set SIGNOFF_DIR or give --dir")
        figures, notes = ENTRIES[args.bench](Path(where))
        lines = [f"{name} = {_format(value)}" for name, value in figures.items()]
    except MeasureError as error:
        print(f"ldomeas.post {args.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(notes + lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
