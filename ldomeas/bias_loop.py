"""The bias loops' bench (signoff command bench `bias_loop`): python3 -m ldomeas.bias_loop

Runs once per corner in the project root with signoff's SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST (the leaf
cells, kit cells too). Writes into the run folder a copy of ldo_bias (taken from the netlist) named ldo_bias_lb, in
which two loops are opened by 0 V sources, and spice/ldo_core.sp with its bias instance on that copy; then fills
benches/bias_loop.sp (the regulator in RUN at 10 mA) and runs it. Schematic leaves: the loops are opened at named
devices, which extraction renumbers.
  - the Vbe/R loop at xm1's gate: xm1's gate on lbx, `vlb lbx qb` (+ on the side that feeds xm1) and `ilb 0 qb`
    (into the side that the loop drives, Q1's collector): Middlebrook's double injection, exact at a node of any
    impedance (qb is Q1's and xm4's high-impedance collector node).
  - the beta multiplier's positive loop at the xpb gates: the four gates on lbg, `vlbb lbg pa`. At a gate the
    voltage injection alone is exact at DC (no current flows into the gate).
Figures:
  bias_loop_pm_deg, bias_loop_fc_hz  the Vbe/R loop's phase margin and crossover (ldomeas.freq.phase_margin)
  beta_loop_gain   the beta multiplier's loop gain at the sweep's lowest frequency (1 Hz, i.e. DC at the operating
                   point), v(pa)/v(lbg); positive and below 1 for a stable operating point (the sweep stops at 1 kHz:
                   higher up, the gates' capacitance makes the voltage injection alone inexact)
Prints "name = number" lines and exits 0; on any failure (a simulation error, a missing or garbled output, a
figure that cannot be measured) the reason on stderr, no figure, exit 1.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import trim_net
from .errors import MeasureError
from .freq import middlebrook, phase_margin
from .io import read_wrdata
from .ngrun import command_main, run_folder, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CELL, COPY = "ldo_bias", "ldo_bias_lb"
NGSPICE_TIMEOUT = 600  # s
BETA_PHASE_MAX = 5.0  # deg: the positive loop's gain at the lowest frequency must be real (DC)
FATAL = re.compile(r"(^Error|error:|simulation\(s\) aborted|no such vector|is not available|doAnalyses:|"
                   r"could not be simulated|singular matrix|Transient op started)", re.IGNORECASE | re.MULTILINE)
# The two openings: (instance, port, net it leaves, net it goes to); xm1 once, the xpb units four times
OPENINGS = {"vbe": ("xm1", 1, "qb", "lbx"), "beta": ("xpb", 1, "pa", "lbg")}
INJECTION = ["* --- loop openings (ldomeas.bias_loop)",
             "vlb lbx qb dc 0 ac 0",
             "ilb 0 qb dc 0 ac 0",
             "vlbb lbg pa dc 0 ac 0"]


def _subckt(text, name):
    """The lines of .subckt NAME ... .ends in a netlist text ('+' continuations joined); MeasureError if absent
    or given twice."""
    lines, found, inside = trim_net._logical_lines(text), [], False
    for line in lines:
        low = line.lower().split()
        if low[:2] == [".subckt", name]:
            if found:
                raise MeasureError(f"the netlist defines {name} twice")
            inside = True
        if inside:
            found.append(line)
            if low and low[0] == ".ends":
                inside = False
    if not found or inside:
        raise MeasureError(f"no complete .subckt {name} in the netlist")
    return found


def open_loops(text):
    """ldo_bias_lb from the netlist text holding .subckt ldo_bias: the same devices and sizes, xm1's gate moved
    from qb to lbx and the gates of the xpb units from pa to lbg, the injection sources added before .ends.
    MeasureError unless xm1 appears once with its gate on qb and xpb1..xpb4 each with its gate on pa, or if the
    copy's new nets are already used."""
    lines = _subckt(text, CELL)
    body = " ".join(lines).lower().split()
    if any(net in body for net in ("lbx", "lbg", "vlb", "ilb", "vlbb")):
        raise MeasureError(f"{CELL} already uses a net or element named lbx, lbg, vlb, ilb or vlbb")
    out, moved = [], {"vbe": [], "beta": []}
    for line in lines:
        words = line.split()
        low = [w.lower() for w in words]
        if low[:1] == [".subckt"]:
            out.append(" ".join([words[0], COPY, *words[2:]]))
            continue
        if low[:1] == [".ends"]:
            out += INJECTION + [f".ends {COPY}"]
            continue
        for key, (prefix, port, old, new) in OPENINGS.items():
            name = low[0] if low else ""
            if name == prefix if key == "vbe" else re.fullmatch(rf"{prefix}\d+", name):
                if len(words) < 5 or low[1 + port] != old:
                    raise MeasureError(f"{CELL}: {words[0]} has no gate on {old}: {line.strip()}")
                words[1 + port] = new
                moved[key].append(name)
        out.append(" ".join(words))
    if len(moved["vbe"]) != 1 or sorted(moved["beta"]) != [f"xpb{k}" for k in range(1, 5)]:
        raise MeasureError(f"{CELL}: expected xm1 once and xpb1..xpb4, found {moved}")
    head = ["* ldo_bias_lb: ldo_bias as the netlist gives it, with xm1's gate split from qb and the xpb gates from pa",
            "* by 0 V sources (written by ldomeas.bias_loop for the bias loops' bench; never simulated as the product)"]
    return "\n".join(head + out) + "\n"


def core_on_copy(text):
    """spice/ldo_core.sp's text with its one ldo_bias instance on ldo_bias_lb; MeasureError unless exactly one
    instance of ldo_bias stands in it."""
    out, count = [], 0
    for line in trim_net._logical_lines(text):
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == CELL:
            words[-1] = COPY
            count += 1
            line = " ".join(words)
        out.append(line)
    if count != 1:
        raise MeasureError(f"spice/ldo_core.sp: expected one instance of {CELL}, found {count}")
    return "\n".join(["* spice/ldo_core.sp with its bias on ldo_bias_lb (ldomeas.bias_loop)", *out]) + "\n"


def measure(folder):
    """The figures from bias_loop_v.dat (tv), bias_loop_i.dat (ti) and beta_loop.dat (lbeta), complex over
    frequency; the ratios are formed in the deck as ldomeas.post.loop describes."""
    file_v, file_i, file_b, freq = "bias_loop_v.dat", "bias_loop_i.dat", "beta_loop.dat", "frequency"
    dv = read_wrdata(folder / file_v, [freq, "tv"])
    di = read_wrdata(folder / file_i, [freq, "ti"])
    db = read_wrdata(folder / file_b, [freq, "lbeta"])
    if dv[freq].shape != di[freq].shape or not np.allclose(dv[freq], di[freq], rtol=1e-9, atol=0):
        raise MeasureError(f"{file_v} and {file_i} are not on the same frequencies")
    for name, data in ((file_v, dv), (file_i, di), (file_b, db)):
        for key, column in data.items():
            if key != freq and not np.iscomplexobj(column):
                raise MeasureError(f"{name}: {key} is not a complex column")
    pm, fc, crossings = phase_margin(dv[freq], middlebrook(dv["tv"], di["ti"]))
    notes = [f"note: |T| of the Vbe/R loop crosses 1 {crossings} times; the last downward crossing is used"] \
        if crossings > 1 else []
    f, lb = db[freq], db["lbeta"]
    if not (np.all(np.diff(f) > 0) and f[0] > 0 and np.all(np.isfinite(lb))):
        raise MeasureError(f"{file_b}: the frequencies do not ascend or a value is not finite")
    phase = float(np.degrees(np.angle(lb[0])))
    if not abs(phase) <= BETA_PHASE_MAX:
        raise MeasureError(f"{file_b}: the beta loop's gain at {f[0]:g} Hz has a phase of {phase:.1f} deg, not a DC "
                           f"gain (within {BETA_PHASE_MAX:g} deg of 0)")
    notes.append(f"note: the beta loop's gain at {f[0]:g} Hz: {lb[0].real:.4g} {lb[0].imag:+.2g}j")
    return {"bias_loop_pm_deg": pm, "bias_loop_fc_hz": fc, "beta_loop_gain": float(lb[0].real)}, notes


class Bench:
    def __init__(self, notes):
        self.notes = notes


def run(folder, header, netlist, pdk_root):
    folder, header, netlist = run_folder(folder, header, netlist, pdk_root)
    (folder / f"{COPY}.sp").write_text(open_loops(trim_net.read(netlist)))
    (folder / "ldo_core_lb.sp").write_text(core_on_copy(trim_net.read(ROOT / "spice/ldo_core.sp")))
    fields = {"header": header, "netlist": netlist, "bias": folder / f"{COPY}.sp", "core": folder / "ldo_core_lb.sp",
              "top": ROOT / "spice/ldo_top.sp", "ties": ROOT / "benches/inc/run_ties.sp"}
    deck = folder / "bias_loop.sp"
    deck.write_text(trim_net.fill(trim_net.read(ROOT / "benches/bias_loop.sp"), fields))
    log = folder / "bias_loop.log"
    code, seconds, text = run_ngspice(deck, log, pdk_root, NGSPICE_TIMEOUT)
    bad = FATAL.search(text)
    if bad:
        line = text[bad.start():].splitlines()[0]
        raise MeasureError(f"{deck}: the simulation failed: {line.strip()[:200]} (see {log})")
    if code != 0:
        raise MeasureError(f"{deck}: ngspice exited {code} (see {log})")
    figures, notes = measure(folder)
    return Bench([*notes, f"note: bias_loop: {seconds:.1f} s"]), figures


def main(argv=None):
    def measure_with(args, folder, header, netlist):
        return run(folder, header, netlist, os.environ.get("PDK_ROOT", "/opt/pdk"))
    return command_main("ldomeas.bias_loop", __doc__, measure_with, argv)


if __name__ == "__main__":
    sys.exit(main())
