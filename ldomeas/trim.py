"""The trim bench (signoff command bench `trim`): python3 -m ldomeas.trim

Runs once per corner and mismatch sample, in the project root, with signoff's SIGNOFF_DIR (work folder),
SIGNOFF_HEADER (models, .temp, .param vdd / vdd_aon, seed), SIGNOFF_NETLIST (the listed cells, kit cells too),
SIGNOFF_TEMP, SIGNOFF_VDD_AON and, for the held-code row, SIGNOFF_HELDCODE = 1. Four ngspice decks (templates
in benches/trim/), one after the other, one thread each, all with the macro as their FIRST instance so that they
draw the same mismatch (checked: see compare_draws below):
  1. cal.sp    the power-up calibration: macro + the logic (d_cosim stand-in) -> the code on t0..t5 at the end.
  2. offs.sp   DC, calibration configuration, the selector's vref input swept around VREF (inn on VREF):
               crossing out = dio -> the OTA's input offset at the found code, at code 32 and at a neighbour of
               the found code (the LSB); the OTA's gain there.
  3. latch.sp  the latch inside the macro, strobed at 2 MHz under a slow input ramp -> its own input offset.
  4. run.sp    DC in RUN with the found code on kit tie cells: VOUT over 0..10 mA at the run's temperature.
With SIGNOFF_HELDCODE = 1 only decks 1 and 4 run, and deck 4 at the other temperature end instead.
Prints "name = number" lines (figures below) and exits 0; on any failure (a simulation error, a missing or garbled
output, a figure that cannot be measured, decks that drew different mismatch) prints the reason on stderr, no
figure, and exits 1.

Figures:
  offset_trimmed_mv    |Vos,OTA(found code)| + (|Vos,latch| + ramp step/2) / A: a bound (the two add at worst;
                       the half step bounds the latch measurement's resolution)
  offset_untrimmed_mv  Vos,OTA at the reset code 32 (signed)
  vout_err_mv          max |VOUT - 1.2 V| over 0..10 mA, found code held, RUN, this run's temperature
  code, railed         the found code (0..63); railed = 1 if it is 0 or 63
  lsb_mv               Vos(c) - Vos(c + 1) with c = the found code (c = 62 if the found code is 63)
  out_dio_0ma_mv, out_dio_10ma_mv   out - dio in RUN at 0 and 10 mA
  cl_offset_mv         VOUT/2 - VREF at 0 mA (closed loop)
  vout_heldcode_err_mv as vout_err_mv, at the other temperature end (run at <= 27 C: 125 C; else -40 C); with
                       heldcode_temp_c, code, railed, cal_done_us and run_s the only figures of a held-code run
  and, for the datasheet and review: ota_gain (d(out - dio)/d(inp) at the crossing), latch_offset_mv (signed),
  offset_found_mv (signed Vos at the found code), cal_done_us (CAL_DONE after t = 0), run_s (wall time).
"""

import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from . import trim_net
from .ngrun import command_main, env_float, run_folder, run_ngspice
from .errors import MeasureError
from .io import read_wrdata
from .wave import _series, crossing, first_rise, worst_abs

ROOT = Path(__file__).resolve().parents[1]
VOUT_TARGET = 1.2  # V
VREF = 0.6  # V, the bench's VREF source
RESET_CODE = 32
BITS = 6
T_SPLIT = 27.0  # C: trimmed at or below -> held code measured at 125 C, above -> at -40 C
T_HOT, T_COLD = 125.0, -40.0

# phase 1: VIN ramp (the op with VIN up and the macro off does not converge), longest run allowed
CAL_TRAMP = "2u"
CAL_TSTOP = 45e-6
# phase 2: sweep of the selector's input around VREF
SWEEP_SPAN = 0.020  # V either side of VREF: the trim range (+-16 mV) and untrimmed offsets to 20 sigma
SWEEP_STEP = 0.001  # V: linear interpolation between 1 mV points is within 0.2 uV of a 0.2 mV sweep (A ~ 100)
# phase 3: latch ramp
LATCH_SPAN = 0.040  # V either side of the common mode
LATCH_STROBES = 6  # 16 mV a strobe: 0.11 mV at the OTA's input through A ~ 150, and the bound adds half of it
STROBE_PERIOD = 500e-9
# phase 4: load sweep
LOAD_MAX = 0.010  # A
LOAD_STEP = 0.001  # A: VOUT moves monotonically with load; its error peaks at an end

NGSPICE_TIMEOUT = 1500  # s, each deck
# Transient decks: (options, step ceiling) tried in this order, the same list for every run. A metastable latch
# decision sometimes stops a run with "timestep too small" at the bias's HBT (its own convergence test holds its
# currents to reltol of 1 uA, a few uV of Vbe, and Newton at the decision jiggles it more; every option tried only
# moved the stop to other seeds); the same deck with a smaller ceiling, or tighter, then passes the decision. Only
# that stop is retried. The calibration starts at reltol 1e-3: against 1e-4 it gave the same code and CAL_DONE in 8
# runs (7 seeds and corners), out - dio at each strobe within 0.23 mV (2 uV at the amplifier's input), in 60% of
# the time (a last decision on the latch's trip point may go either way: at tt, 125 C, 2.5 V, 32 against 31). The
# latch's own ramp stays at 1e-4 (at 1e-3 it stopped at the HBT at every ceiling in 2 of 17 runs).
# Last on each list, the trapezoidal rule (also second order): one latch deck stopped at its first strobe at every
# Gear ceiling, with KLU or without and with gmin 1e-10, and passed with it.
TRAN_OPTIONS = "method=gear reltol=1e-4 rshunt=1e12 klu"
TRAN_FAST = "method=gear reltol=1e-3 rshunt=1e12 klu"
TRAN_TRAP = "method=trap reltol=1e-4 rshunt=1e12 klu"
LADDER = {"cal": ((TRAN_FAST, "50n"), (TRAN_FAST, "17n"), (TRAN_OPTIONS, "50n"), (TRAN_OPTIONS, "17n"),
                  (TRAN_OPTIONS, "6n"), (TRAN_TRAP, "50n"), (TRAN_TRAP, "17n")),
          "latch": ((TRAN_OPTIONS, "20n"), (TRAN_OPTIONS, "7n"), (TRAN_OPTIONS, "2n"), (TRAN_TRAP, "20n"),
                    (TRAN_TRAP, "7n"))}
HBT_STALL = re.compile(r"[Tt]imestep too small[^\n]*trouble with xldo\.xcore\.xbias_xq1")
# log lines that void a run (besides a non-zero exit)
FATAL = re.compile(r"(^Error|error:|simulation\(s\) aborted|Timestep too small|timestep too small|"
                   r"Transient op failed|no such vector|is not available|doAnalyses: (?!pause requested)|"
                   r"could not be simulated)", re.IGNORECASE | re.MULTILINE)


PAUSE = re.compile(r"doAnalyses: [^\n]*\n(\s*\n)*tran simulation interrupted")


# ============================================================== pure measurements (tested in tests/test_trim.py)

def code_from_bits(levels, vdd_aon):
    """The trim code from the six line voltages t0..t5 (LSB first) at VDDAON levels: a bit is 1 above 0.8 VDDAON,
    0 below 0.2 VDDAON; anything between is an undecided line and raises MeasureError."""
    levels = [float(v) for v in levels]
    if len(levels) != BITS:
        raise MeasureError(f"{len(levels)} trim lines, not {BITS}")
    if not vdd_aon > 0:
        raise MeasureError(f"VDDAON {vdd_aon} is not positive")
    code = 0
    for k, v in enumerate(levels):
        if not math.isfinite(v):
            raise MeasureError(f"t{k} is not finite")
        if v > 0.8 * vdd_aon:
            code |= 1 << k
        elif v >= 0.2 * vdd_aon:
            raise MeasureError(f"t{k} = {v:.4g} V is neither low nor high (VDDAON {vdd_aon:g} V)")
    return code


def bits_of(code):
    """[t0..t5] of a code, LSB first."""
    if not 0 <= int(code) < 2 ** BITS:
        raise MeasureError(f"code {code} is out of 0..{2 ** BITS - 1}")
    return [(int(code) >> k) & 1 for k in range(BITS)]


def offset_at_crossing(inp, inn, out, dio):
    """The OTA's input offset from a sweep of its inp: Vos = inp - inn where out - dio crosses 0 (inn taken at that
    point, interpolated). Returns (vos, inp at the crossing, index i of the segment [i, i+1] holding it). Raises
    MeasureError if out - dio does not cross 0 exactly once."""
    inp, inn, out, dio = (np.asarray(a, dtype=float) for a in (inp, inn, out, dio))
    order = np.argsort(inp, kind="stable")
    inp, inn, out, dio = inp[order], inn[order], out[order], dio[order]
    if np.any(np.diff(inp) <= 0):
        raise MeasureError("the swept input repeats a value")
    y = out - dio
    x0 = crossing(inp, y)
    i = min(max(int(np.searchsorted(inp, x0)) - 1, 0), len(inp) - 2)
    return float(x0 - np.interp(x0, inp, inn)), float(x0), i


def gain_at(x, y, x0):
    """dy/dx at x0 from the sweep segment holding x0 (the samples either side); x ascending or descending."""
    x, y = _series(np.sort(x), np.asarray(y, dtype=float)[np.argsort(x, kind="stable")])
    if not x[0] <= x0 <= x[-1]:
        raise MeasureError(f"{x0:g} is outside the sweep [{x[0]:g}, {x[-1]:g}]")
    i = min(max(int(np.searchsorted(x, x0)) - 1, 0), len(x) - 2)
    if x[i + 1] == x[i]:
        raise MeasureError("two sweep points at the same input")
    return float((y[i + 1] - y[i]) / (x[i + 1] - x[i]))


def latch_trip(t, clk, vdiff, q, clk_threshold, q_threshold, guard=10e-9):
    """The latch's trip point from a strobed ramp.

    Each rise of clk through clk_threshold is an evaluation; its input is vdiff at that instant (interpolated) and
    its decision is q (above q_threshold = 1) just before the next rise (guard seconds before it), or at the end
    of the run for the last one. With one change the trip point is the mean of the two inputs either side of it and
    step = |difference of those two inputs| (the resolution). A latch with memory or noise may change its decision
    an odd number of times (3, 5, ...) near its offset: the trip point is then the change point farthest from 0 and
    step the width of the whole band from the first change's lower input to the last change's upper input, so
    offset_bound() bounds the offset over that band. Returns (trip, step, polarity), polarity +1 if the decision
    goes 0 -> 1 as vdiff rises, else -1. Raises MeasureError for fewer than 2 evaluations, no change (the trip point
    is outside the ramp) or an even number of changes (the decision ends where it began: no trip bracketed)."""
    t, clk, vdiff, q = _series(t, clk, vdiff, q)
    above = clk > clk_threshold
    rises = np.nonzero(~above[:-1] & above[1:])[0]
    t_eval = [float(t[k] + (t[k + 1] - t[k]) * (clk_threshold - clk[k]) / (clk[k + 1] - clk[k])) for k in rises]
    if len(t_eval) < 2:
        raise MeasureError(f"{len(t_eval)} strobe(s) in the run, at least 2 needed")
    t_read = [te - guard for te in t_eval[1:]] + [float(t[-1])]
    v_in = np.interp(t_eval, t, vdiff)
    dec = np.interp(t_read, t, q) > q_threshold
    changes = np.nonzero(dec[1:] != dec[:-1])[0]
    if changes.size == 0:
        raise MeasureError(f"the latch decides {int(dec[0])} at every strobe: its trip point lies outside the ramp "
                           f"{v_in.min() * 1e3:.3g} .. {v_in.max() * 1e3:.3g} mV")
    if changes.size % 2 == 0:
        where = ", ".join(f"{(v_in[k] + v_in[k + 1]) * 500:.3g} mV" for k in changes)
        raise MeasureError(f"the latch's decision changes {changes.size} times along the ramp (at {where}) and ends "
                           "where it began: no trip point is bracketed")
    if changes.size > 1:
        mids = [float((v_in[k] + v_in[k + 1]) / 2) for k in changes]
        rising = v_in[-1] > v_in[0]
        polarity = 1 if bool(dec[-1]) == bool(rising) else -1
        band = float(abs(v_in[int(changes[-1]) + 1] - v_in[int(changes[0])]))
        return max(mids, key=abs), band, polarity
    k = int(changes[0])
    rising = v_in[k + 1] > v_in[k]
    polarity = 1 if bool(dec[k + 1]) == bool(rising) else -1
    return float((v_in[k] + v_in[k + 1]) / 2), float(abs(v_in[k + 1] - v_in[k])), polarity


def offset_bound(vos_ota, vos_latch, gain, latch_step=0.0):
    """|Vos,OTA| + (|Vos,latch| + latch_step/2) / |A|: the input offset of OTA and latch together, at worst."""
    if not abs(gain) > 0 or not math.isfinite(gain):
        raise MeasureError(f"the OTA gain {gain} cannot refer the latch offset to the input")
    return abs(vos_ota) + (abs(vos_latch) + latch_step / 2) / abs(gain)


def lsb_pair(code):
    """The code pair (c, c + 1) whose offset difference is the LSB: c = the code, or 62 for code 63."""
    code = int(code)
    lo = code if code < 2 ** BITS - 1 else code - 1
    return lo, lo + 1


def other_temperature(temp):
    """The other temperature end for the held-code figure: 125 C after a trim at <= 27 C, else -40 C."""
    return T_HOT if float(temp) <= T_SPLIT else T_COLD


def vout_error_mv(load, vout, target=VOUT_TARGET):
    """max |VOUT - target| over a load sweep, in mV (any sweep order)."""
    load, vout = _series(np.sort(load), np.asarray(vout, dtype=float)[np.argsort(load, kind="stable")])
    return worst_abs(vout - target) * 1e3


def value_at(x, y, x0):
    """y at x0 by linear interpolation along a sweep in either order; MeasureError if x0 is outside it."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    order = np.argsort(x, kind="stable")
    x, y = _series(x[order], y[order])
    span = 1e-9 * max(abs(x[0]), abs(x[-1]), 1e-30)
    if not x[0] - span <= x0 <= x[-1] + span:
        raise MeasureError(f"{x0:g} is outside the sweep [{x[0]:g}, {x[-1]:g}]")
    return float(np.interp(x0, x, y))


_PARAM = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
_LISTED = re.compile(r"^\s*\d+\s*:\s*(.*)$")


def ip_draws(text, prefix="xldo."):
    """{element or model name: tuple of its key=value pairs} for every expanded line of `listing e` that belongs
    to the instance prefix (names holding '.xldo.' or 'xldo.'): the mismatch each device drew, node names left
    out (they differ between decks only where the bench joins the macro differently)."""
    found = {}
    for line in text.splitlines():
        m = _LISTED.match(line)
        body = m.group(1) if m else line
        words = body.split()
        if not words:
            continue
        name = words[1] if words[0].lower() == ".model" and len(words) > 1 else words[0]
        low = name.lower()
        if not (low.startswith(prefix) or f".{prefix}" in low):
            continue
        found[low] = tuple(_PARAM.findall(body))
    return found


def compare_draws(named):
    """named: {deck: ip_draws(...)}. Returns the number of lines compared; raises MeasureError if the decks differ
    in the macro's elements or in any of their values."""
    decks = list(named)
    if len(decks) < 2:
        raise MeasureError("fewer than two decks to compare")
    first = named[decks[0]]
    if not first:
        raise MeasureError(f"{decks[0]}: no element of the macro in its listing")
    for deck in decks[1:]:
        other = named[deck]
        if set(other) != set(first):
            extra = sorted(set(other) ^ set(first))[:5]
            raise MeasureError(f"{deck} and {decks[0]} list different elements of the macro (e.g. {extra})")
        diff = [name for name in first if first[name] != other[name]]
        if diff:
            raise MeasureError(f"{deck} drew different values than {decks[0]} for {len(diff)} element(s), "
                               f"e.g. {diff[:3]}: the phases would not see one mismatch sample")
    return len(first)


# ============================================================== running the decks


class Bench:
    def __init__(self, folder, header, netlist, temp, vdd_aon, pdk_root):
        self.dir, self.header, self.netlist = Path(folder).resolve(), header, netlist
        self.temp = temp
        self.vdd_aon = vdd_aon
        self.pdk_root = Path(pdk_root)
        self.notes = []

    # ---------------------------------------------------------------- set-up
    def prepare(self, with_logic=True):
        self.dir, self.header, self.netlist = run_folder(self.dir, self.header, self.netlist, self.pdk_root)
        cells = trim_net.read(self.netlist)
        top = trim_net.compose_top(trim_net.read(ROOT / "spice/ldo_top.sp"), cells)
        (self.dir / "ldo_top_tb.sp").write_text(top)
        if with_logic:
            vvp = ROOT / "build/rtl/ldo_cal_cosim.vvp"
            if not vvp.is_file():
                raise MeasureError(f"{vvp}: no such file; build it first: make -f rtl/build.mk cosim")
            link = self.dir / trim_net.COSIM_LINK
            if link.is_symlink() or link.exists():
                link.unlink()
            link.symlink_to(vvp)
            (self.dir / "cal_logic.sp").write_text(trim_net.logic_standin(trim_net.read(ROOT / "benches/inc/cal_logic.sp")))

    def fields(self):
        return {"header": self.header, "netlist": self.netlist}

    def ties(self, controls, code=None):
        """Kit tie-cell lines: controls {net: 0/1}, and the code's six lines if given."""
        nets = dict(controls)
        if code is not None:
            nets.update({f"t{k}": b for k, b in enumerate(bits_of(code))})
        return "\n".join(f"xtie_{net} {net} vddaon 0 sg13g2_{'tiehi' if bit else 'tielo'}" for net, bit in nets.items())

    def run(self, name, template, fields, pauses=False, dc=False):
        """Fill benches/trim/NAME.sp into the run folder and run ngspice on it; raise MeasureError on failure.
        dc: a DC deck, whose points must be operating points: one that fell back to a transient op (which leaves the
        latches and the loop where the transient stopped, VOUT 60 mV off in one seed) is a failure.
        pauses: the deck stops itself with `stop when` (then ngspice 45 prints the error message of an earlier,
        recovered step, e.g. 'doAnalyses: Too many iterations without convergence', right before 'tran simulation
        interrupted'; such a pair is a pause, and the caller checks that the run reached its end)."""
        text = trim_net.fill(trim_net.read(ROOT / f"benches/trim/{template}.sp"), {**self.fields(), **fields})
        deck = self.dir / f"{name}.sp"
        deck.write_text(text)
        log = self.dir / f"{name}.log"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        code, seconds, text = run_ngspice(deck, log, self.pdk_root, NGSPICE_TIMEOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        timing = f"note: {name}: {seconds:.1f} s, {cpu:.1f} s of processor time"
        if pauses:
            text = PAUSE.sub("", text)
        bad = FATAL.search(text)
        if bad:  # the first fatal message, from its start to the end of its line
            line = text[bad.start():].splitlines()[0]
            self.notes.append(f"{timing}, failed")
            raise MeasureError(f"{deck}: the simulation failed: {line.strip()[:200]} (see {log})")
        if code != 0:
            self.notes.append(f"{timing}, failed")
            raise MeasureError(f"{deck}: ngspice exited {code} (see {log})")
        if "Transient op started" in text:
            if dc:
                self.notes.append(f"{timing}, failed")
                raise MeasureError(f"{deck}: a DC point fell back to a transient op, so it is no operating point "
                                   f"(see {log})")
            self.notes.append(f"note: {name}: the operating point fell back to a transient op")
        self.notes.append(timing)
        return log

    def run_tran(self, name, template, fields, pauses=False):
        """run() with the template's first (options, step ceiling) of LADDER; on a stop at the bias's HBT, again
        with the next one (each retry is noted), and the error of the last one if all stop."""
        ladder = LADDER[template]
        for k, (options, tmax) in enumerate(ladder):
            try:
                return self.run(name, template, {**fields, "options": options, "tmax": tmax}, pauses)
            except MeasureError as err:
                if k + 1 == len(ladder) or not HBT_STALL.search(str(err)):
                    raise
                nxt = ladder[k + 1]
                self.notes.append(f"note: {name}: stopped at the bias's HBT with {options}, steps of at most "
                                  f"{tmax}; run again with {nxt[0]}, at most {nxt[1]}")
        raise MeasureError(f"{name}: no options given")

    def draws(self, name):
        """The macro's drawn values from NAME.lst (written by the deck's `listing e`); the file is removed after."""
        path = self.dir / f"{name}.lst"
        if not path.is_file():
            raise MeasureError(f"{path}: no listing (the deck's `listing e` did not run)")
        found = ip_draws(path.read_text(errors="replace"))
        path.unlink()
        return found

    # ---------------------------------------------------------------- phases
    def phase_cal(self):
        fields = {"half": f"{self.vdd_aon / 2:.6g}", "tstop": f"{CAL_TSTOP:.6g}", "tramp": CAL_TRAMP}
        self.run_tran("cal", "cal", fields, pauses=True)
        return read_cal(self.dir, self.vdd_aon)

    def phase_offsets(self, codes):
        lines = []
        lo, hi = VREF - SWEEP_SPAN, VREF + SWEEP_SPAN
        for code in codes:
            for k, bit in enumerate(bits_of(code)):
                lines.append(f"alter vt{k} dc={self.vdd_aon if bit else 0:.6g}")
            lines.append(f"dc vvsel {lo:.6g} {hi:.6g} {SWEEP_STEP:.6g}")
            lines.append(f"wrdata offs_c{code:02d}.dat {' '.join(OFFS_COLUMNS)}")
        self.run("offs", "offs", {"sweeps": "\n".join(lines)}, dc=True)
        return {code: read_offset(self.dir / f"offs_c{code:02d}.dat") for code in codes}

    def phase_latch(self, code, vcm):
        tstop = LATCH_STROBES * STROBE_PERIOD
        # the ramp is at -span at the first strobe's rise (250 ns) and at +span at the last one's
        slope = 2 * LATCH_SPAN / ((LATCH_STROBES - 1) * STROBE_PERIOD)
        v0 = vcm - LATCH_SPAN - slope * 250e-9
        v1 = v0 + slope * tstop
        controls = {"on": 1, "cal": 1, "ssh": 1, "ssr": 0}
        fields = {"span": f"{LATCH_SPAN:g}", "vcm": f"{vcm:.6g}", "vlp0": f"{v0:.6g}", "vlp1": f"{v1:.6g}",
                  "tstop": f"{tstop:.6g}", "ties": self.ties(controls, code)}
        self.run_tran("latch", "latch", fields)
        return read_latch(self.dir / "latch.dat", self.vdd_aon)

    def phase_run(self, code, temps):
        lines = ["save " + " ".join(RUN_COLUMNS)]
        for i, temp in enumerate(temps):
            lines.append(f"option temp={temp:g}")
            lines.append(f"dc iload 0 {LOAD_MAX:g} {LOAD_STEP:g}")
            lines.append(f"wrdata run_t{i}.dat {' '.join(RUN_COLUMNS)}")
        controls = {"on": 1, "cal": 0, "ssh": 0, "ssr": 0, "stb": 0}
        self.run("run", "run", {"ties": self.ties(controls, code), "analyses": "\n".join(lines)}, dc=True)
        return [dict(read_run(self.dir / f"run_t{i}.dat"), temp=temp) for i, temp in enumerate(temps)]


# ============================================================== reading what the decks wrote (tested too)

CAL_COLUMNS = ["time", "v(cal_done)", *[f"v(t{k})" for k in range(BITS)]]
OFFS_COLUMNS = ["v(xldo.inp)", "v(vref)", "v(out)", "v(dio)"]
LATCH_COLUMNS = ["time", "v(xldo.clk_h)", "v(lat_p)", "v(lat_n)", "v(cmp)"]
RUN_COLUMNS = ["v(vout)", "v(out)", "v(dio)", "v(vref)"]


def read_cal(folder, vdd_aon):
    """cal.dat -> (code, CAL_DONE time in s). The run must reach 0.9 us past CAL_DONE's rise, and no trim line may
    change state between that rise and the end; the code is read at the end."""
    data = read_wrdata(Path(folder) / "cal.dat", CAL_COLUMNS)
    t, done = data["time"], data["v(cal_done)"]
    try:
        t_done = first_rise(t, done, vdd_aon / 2)
    except MeasureError:
        raise MeasureError(f"CAL_DONE never rose (the run ends at {t[-1] * 1e6:.3g} us)") from None
    if t[-1] < t_done + 0.9e-6:
        raise MeasureError(f"the run ends {(t[-1] - t_done) * 1e6:.3g} us after CAL_DONE, not 1 us")
    code = code_from_bits([data[f"v(t{k})"][-1] for k in range(BITS)], vdd_aon)
    for k in range(BITS):
        after = data[f"v(t{k})"][t >= t_done] > vdd_aon / 2
        if np.any(after != after[-1]):
            raise MeasureError(f"t{k} changes after CAL_DONE")
    return code, t_done


def read_offset(path):
    """offs_cNN.dat (one code's sweep of inp) -> {vos, gain, dio}: the offset (V), d(out - dio)/d(inp) at the
    crossing, and dio there (the latch's common mode)."""
    d = read_wrdata(path, OFFS_COLUMNS)
    inp, inn, out, dio = (d[c] for c in OFFS_COLUMNS)
    try:
        vos, x0, _ = offset_at_crossing(inp, inn, out, dio)
    except MeasureError as error:
        raise MeasureError(f"{Path(path).name}: out - dio over inp {inp.min():.4g}..{inp.max():.4g} V: {error}") from None
    return {"vos": vos, "gain": gain_at(inp, out - dio, x0), "dio": value_at(inp, dio, x0)}


def read_latch(path, vdd_aon):
    """latch.dat -> latch_trip(...) with clk_h's threshold at half its highest value (VIN/2) and cmp's at VDDAON/2."""
    d = read_wrdata(path, LATCH_COLUMNS)
    clk = d["v(xldo.clk_h)"]
    return latch_trip(d["time"], clk, d["v(lat_p)"] - d["v(lat_n)"], d["v(cmp)"], float(clk.max()) / 2, vdd_aon / 2)


def read_run(path):
    """run_tN.dat (a load sweep 0..LOAD_MAX) -> {err, od0, od10, cl}: max |VOUT - 1.2| (mV), out - dio at 0 and
    at LOAD_MAX (mV), VOUT/2 - VREF at 0 (mV)."""
    d = read_wrdata(path, RUN_COLUMNS)
    load = next(iter(d.values()))  # the scale column (i-sweep)
    if not (np.isclose(load.min(), 0, atol=1e-9) and np.isclose(load.max(), LOAD_MAX, rtol=1e-6)):
        raise MeasureError(f"{Path(path).name} does not sweep the load 0..{LOAD_MAX * 1e3:g} mA")
    od = d["v(out)"] - d["v(dio)"]
    return {
        "err": vout_error_mv(load, d["v(vout)"]),
        "od0": value_at(load, od, 0.0) * 1e3,
        "od10": value_at(load, od, LOAD_MAX) * 1e3,
        "cl": value_at(load, d["v(vout)"] / 2 - d["v(vref)"], 0.0) * 1e3,
    }


def measure(bench, heldcode=False):
    """The phases -> {figure: value}.
    heldcode=False: calibration, offsets at the reset, found and LSB codes, the latch, VOUT over load here.
    heldcode=True: calibration, then VOUT over load with the found code held at the other temperature end only
    (the row on the held code needs nothing else)."""
    start = time.monotonic()
    bench.prepare()
    code, t_done = bench.phase_cal()
    common = {"code": code, "railed": int(code in (0, 2 ** BITS - 1)), "cal_done_us": t_done * 1e6}
    if heldcode:
        (other,) = bench.phase_run(code, [other_temperature(bench.temp)])
        n = compare_draws({name: bench.draws(name) for name in ("cal", "run")})
        bench.notes.append(f"note: the two decks drew identical values for all {n} elements and models of the macro")
        return {"vout_heldcode_err_mv": other["err"], "heldcode_temp_c": other["temp"], **common,
                "run_s": time.monotonic() - start}
    lo, hi = lsb_pair(code)
    codes = sorted({RESET_CODE, code, lo, hi})
    offs = bench.phase_offsets(codes)
    found = offs[code]
    trip, step, polarity = bench.phase_latch(code, found["dio"])
    if polarity != 1:
        raise MeasureError("the latch decides 1 for inp below inn: its polarity is the opposite of ldo_latch's")
    (here,) = bench.phase_run(code, [bench.temp])
    n = compare_draws({name: bench.draws(name) for name in ("cal", "offs", "latch", "run")})
    bench.notes.append(f"note: the four decks drew identical values for all {n} elements and models of the macro")
    return {
        "offset_trimmed_mv": offset_bound(found["vos"], trip, found["gain"], step) * 1e3,
        "offset_untrimmed_mv": offs[RESET_CODE]["vos"] * 1e3,
        "vout_err_mv": here["err"],
        **common,
        "lsb_mv": (offs[lo]["vos"] - offs[hi]["vos"]) * 1e3,
        "out_dio_0ma_mv": here["od0"],
        "out_dio_10ma_mv": here["od10"],
        "cl_offset_mv": here["cl"],
        "offset_found_mv": found["vos"] * 1e3,
        "ota_gain": found["gain"],
        "latch_offset_mv": trip * 1e3,
        "latch_step_mv": step * 1e3,
        "run_s": time.monotonic() - start,
    }


def heldcode_mode(environ):
    """SIGNOFF_HELDCODE (a row's parameter): absent or 0 -> False, 1 -> True; anything else fails."""
    value = environ.get("SIGNOFF_HELDCODE")
    if value is None:
        return False
    try:
        number = float(value)
    except ValueError:
        raise MeasureError(f"SIGNOFF_HELDCODE={value!r}: 0 or 1 expected") from None
    if number not in (0.0, 1.0):
        raise MeasureError(f"SIGNOFF_HELDCODE={value!r}: 0 or 1 expected")
    return number == 1.0


def prove(bench):
    """The same-mismatch proof: the OTA offset at code 32 from offs.sp (code from buffered sources) and from run.sp
    (code and controls from tie cells, cal configuration, the vsel sweep added) in two separate ngspice runs."""
    bench.prepare(with_logic=False)
    offs = bench.phase_offsets([RESET_CODE])
    lo, hi = VREF - SWEEP_SPAN, VREF + SWEEP_SPAN
    controls = {"on": 1, "cal": 1, "ssh": 1, "ssr": 0, "stb": 0}
    analyses = ("save v(xldo.inp) v(vref) v(out) v(dio)\n"
                f"dc vvsel {lo:.6g} {hi:.6g} {SWEEP_STEP:.6g}\nwrdata prove_ties.dat v(xldo.inp) v(vref) v(out) v(dio)")
    bench.run("prove_ties", "run", {"ties": bench.ties(controls, RESET_CODE), "analyses": analyses})
    vos = read_offset(bench.dir / "prove_ties.dat")["vos"]
    n = compare_draws({name: bench.draws(name) for name in ("offs", "run")})
    return {"offset_c32_buffers_mv": offs[RESET_CODE]["vos"] * 1e3, "offset_c32_ties_mv": vos * 1e3,
            "offset_c32_diff_mv": (vos - offs[RESET_CODE]["vos"]) * 1e3, "draws_compared": n}


def main(argv=None):
    def measure_with(args, folder, header, netlist):
        bench = Bench(folder, header, netlist, env_float("SIGNOFF_TEMP"), env_float("SIGNOFF_VDD_AON"),
                      os.environ.get("PDK_ROOT", "/opt/pdk"))
        return bench, (prove(bench) if args.prove else measure(bench, heldcode_mode(os.environ)))
    return command_main("ldomeas.trim", __doc__, measure_with, argv, options=[
        (["--prove"], {"action": "store_true", "help": "the same-mismatch proof at code 32 (phases 2 and 4)"})])


if __name__ == "__main__":
    sys.exit(main())
