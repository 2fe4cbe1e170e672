#!/usr/bin/env python3
"""The datasheet's curves and its characteristics table from the run folders of one CI run; no simulation.

A missing folder, file or figure stops it before anything is written. A run that failed in that CI run is accepted
only when named with --failed (it must indeed lack its figures), and the table names it beside each row it leaves out.
"""

import argparse
import itertools
import math
import re
import shutil
import sys
import tempfile
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ldomeas.errors import MeasureError  # noqa: E402
from ldomeas.freq import middlebrook  # noqa: E402
from ldomeas.io import read_params, read_wrdata  # noqa: E402

LIMITS = ROOT / "signoff" / "ductrim_ldo.limits.toml"
PROJECT = ROOT / "signoff" / "ductrim_ldo.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TYPICAL = "tt"
VOUT_NOMINAL = 1.2  # V

# 700 x 450 px
FIGSIZE, DPI = (7.0, 4.5), 100

# figures that the characteristics table adds beside the specification's rows (no limit)
EXTRA_ROWS = [
    {"name": "loop_crossover", "figure": "loop.fc_hz", "unit": "Hz",
     "about": "loop gain crossover, 0 to 10 mA, ESR 10 and 100 mohm", "every_point": True},
    {"name": "quiescent_corners", "figure": "startup.iq_ua", "unit": "uA",
     "about": "VIN current at no load once regulating", "at": {"rload": [1e9]}},
    {"name": "cal_done_time", "figure": "logic.cal_done_max_us", "unit": "us", "corners": ["tt"],
     "about": "CAL_DONE after the start of the logic bench's sweep runs (Icarus)"},
    {"name": "model_psrr_1k", "figure": "model.model_psrr_1k_db", "unit": "dB",
     "about": "the model's PSRR at 1 kHz, 10 mA"},
    {"name": "model_psrr_1m", "figure": "model.model_psrr_1m_db", "unit": "dB",
     "about": "the model's PSRR at 1 MHz, 10 mA"},
]

# the source of a command bench's figures (the deck benches' comes from their cells.spice)
COMMAND_SOURCE = {"logic": "Icarus", "flow": "flow (OpenROAD)", "rules": "layout (rule script on the drawn core)"}
FIGURE_SOURCE = {"model.vout_match_mv": "model against the extracted core",
                 "model.trim_yield_pct": "model (200 samples, Python SAR)",
                 "model.model_psrr_1k_db": "model", "model.model_psrr_1m_db": "model"}


class SheetError(Exception):
    """A curve or a row cannot be made from the run's folders."""


# ============================================================== run folders

class Run:
    """One run folder spec/BENCH/NAME: its corner, parameters and sample from its name, its figures from its logs."""

    def __init__(self, path, corners):
        self.path = Path(path)
        self.bench, self.name = self.path.parent.name, self.path.name
        self.key = f"{self.bench}/{self.name}"
        self.corner, self.params, self.sample = parse_name(self.name, corners)
        self._figures = None

    def figures(self):
        if self._figures is None:
            self._figures = read_figures(self.path)
        return self._figures

    def figure(self, name):
        values = self.figures().get(name)
        if not values:
            raise SheetError(f"{self.path}: printed no figure {name}")
        if len(values) > 1:
            raise SheetError(f"{self.path}: printed {name} {len(values)} times")
        return values[0]

    def file(self, name):
        path = self.path / name
        if not path.is_file():
            raise SheetError(f"{path}: no such file")
        return path

    def header(self):
        """{'temp': C, 'vdd': V} from the run's header (command benches) or deck (deck benches)."""
        for name in ("header.spice", "run.sp"):
            if (self.path / name).is_file():
                return deck_params(self.path / name, ("temp", "vdd"))
        raise SheetError(f"{self.path}: neither header.spice nor run.sp")

    def __repr__(self):
        return self.key


def parse_name(name, corners):
    """'tt_temp_-40.0_sample_3' -> ('tt', {'temp': -40.0}, 3): the corner, then NAME_VALUE pairs."""
    corner = max((c for c in corners if name == c or name.startswith(c + "_")), key=len, default=None)
    if corner is None:
        raise SheetError(f"run folder {name}: starts with none of the corners {', '.join(corners)}")
    words = name[len(corner) + 1:].split("_") if name != corner else []
    if len(words) % 2:
        raise SheetError(f"run folder {name}: its parameters are not NAME_VALUE pairs")
    params, sample = {}, None
    for key, value in zip(words[::2], words[1::2]):
        try:
            number = float(value)
        except ValueError:
            raise SheetError(f"run folder {name}: {key}={value} is not a number") from None
        if key == "sample":
            sample = int(number)
        else:
            params[key] = number
    return corner, params, sample


def read_figures(folder):
    """{name: [values]} of the 'name = number' lines a run printed: post.log (a deck's post script), command.log (a
    command bench), run.log (a deck's own measures). A post script or command that was started but printed no
    figure leaves the run without figures (it failed)."""
    folder = Path(folder)
    files = []
    if (folder / "command.log.cmd").is_file() or (folder / "command.log").is_file():
        files.append(folder / "command.log")
    else:
        files.append(folder / "run.log")
        if (folder / "post.log.cmd").is_file():
            files.append(folder / "post.log")
    found = {}
    for path in files:
        if not path.is_file():
            return {}
        for line in path.read_text(errors="replace").splitlines():
            m = FIGURE_LINE.match(line)
            if m:
                found.setdefault(m.group(1), []).append(float(m.group(2)))
    if files[-1].name in ("post.log", "command.log") and not any(
            FIGURE_LINE.match(line) for line in files[-1].read_text(errors="replace").splitlines()):
        return {}
    return found


def spice_number(text):
    """'10u' -> 1e-05, '1meg' -> 1e6, '2.5' -> 2.5; None for an expression."""
    m = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not m:
        return None
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def deck_params(path, required=()):
    """The numeric .param values and .temp of a deck (the last definition of each), lower-case names."""
    values = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.strip().split()
        if not words:
            continue
        if words[0].lower() == ".temp" and len(words) > 1:
            values["temp"] = spice_number(words[1])
        elif words[0].lower() == ".param":
            for m in re.finditer(r"(\w+)\s*=\s*([^\s{}]+)(?=\s|$)", line[len(words[0]):]):
                number = spice_number(m.group(2))
                if number is not None:
                    values[m.group(1).lower()] = number
    missing = [name for name in required if values.get(name) is None]
    if missing:
        raise SheetError(f"{path}: no {', '.join(missing)} in it")
    return values


def load_runs(build, corners):
    """{bench: [Run]} of BUILD/spec."""
    spec = Path(build) / "spec"
    if not spec.is_dir():
        raise SheetError(f"{spec}: no such folder (BUILD_DIR is a configuration's folder of a signoff run)")
    runs = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        runs[bench.name] = [Run(p, corners) for p in sorted(bench.iterdir()) if p.is_dir()]
    return runs


def find_run(runs, bench, corner, **params):
    """The one run of BENCH at CORNER with exactly these parameters and no sample."""
    found = [r for r in runs.get(bench, [])
             if r.corner == corner and r.sample is None and same_params(r.params, params)]
    if len(found) != 1:
        raise SheetError(f"bench {bench}: {len(found)} runs at {corner} {params or ''} where one is needed")
    return found[0]


def same_params(have, want):
    return set(have) == set(want) and all(math.isclose(have[k], float(want[k]), rel_tol=1e-9) for k in want)


# ============================================================== characteristics table

def load_rows(limits=LIMITS, project=PROJECT, extra=EXTRA_ROWS):
    """(corner names, rows): the locked rows, then the project's, then the extra ones; each row a dict with 'kind'."""
    locked = tomllib.loads(Path(limits).read_text())
    own = tomllib.loads(Path(project).read_text())
    corners = [c["name"] for c in locked.get("corner", [])]
    if TYPICAL not in corners:
        raise SheetError(f"{limits}: no corner {TYPICAL}")
    rows = [dict(r, kind="specification") for r in locked.get("spec", [])]
    rows += [dict(r, kind="project row") for r in own.get("spec", [])]
    rows += [dict(r, kind="characteristic") for r in extra]
    return corners, rows


def row_runs(row, runs, corners):
    """The runs a row is judged on: its bench's runs at its corners and `at` points, with samples if it has them.
    Fails when a corner and point that the row needs has no run."""
    bench = row["figure"].split(".")[0]
    want_corners = row.get("corners", corners)
    at = {k: v if isinstance(v, list) else [v] for k, v in row.get("at", {}).items()}
    points = [dict(zip(at, combo)) for combo in itertools.product(*at.values())] or [{}]
    samples = row.get("samples")
    have = runs.get(bench)
    if not have:
        raise SheetError(f"row {row['name']}: no run folder of bench {bench}")
    if row.get("every_point"):
        chosen = [r for r in have if r.sample is None and r.corner in want_corners]
        if {r.corner for r in chosen} != set(want_corners):
            raise SheetError(f"row {row['name']}: bench {bench} has no run at some of {', '.join(want_corners)}")
        return chosen
    chosen = []
    for point in points:
        if samples:
            found = [r for r in have
                     if r.sample is not None and r.corner in want_corners and same_params(r.params, point)]
            for corner in sorted({r.corner for r in found}):
                got = sorted(r.sample for r in found if r.corner == corner)
                if got != list(range(1, samples + 1)):
                    raise SheetError(f"row {row['name']}: samples {got} at {corner} {point} where 1..{samples} are due")
            if not found:
                raise SheetError(f"row {row['name']}: no sampled run of {bench} at {point}")
            chosen += found
        else:
            for corner in want_corners:
                try:
                    chosen.append(find_run(runs, bench, corner, **point))
                except SheetError as error:
                    raise SheetError(f"row {row['name']}: {error}") from None
    return chosen


def run_source(run):
    """extracted core, schematic, or the command bench's own source."""
    if run.bench in COMMAND_SOURCE:
        return COMMAND_SOURCE[run.bench]
    lines = run.file("cells.spice").read_text(errors="replace").splitlines()
    starts = [i for i, line in enumerate(lines) if re.match(r"\.subckt\s+ldo_core\s", line, re.IGNORECASE)]
    if not starts:
        return "schematic"
    body = itertools.takewhile(lambda line: not line.lower().startswith(".ends"), lines[starts[0] + 1:])
    return "extracted core" if any(re.match(r"X\d+\s", line) for line in body) else "schematic"


def row_figures(row, runs, corners, failed):
    """{'values': [(run, value)], 'failed': [runs], 'source': text} for a row. A run without the row's figure fails
    the row unless it is named in `failed`."""
    name = row["figure"].split(".")[1]
    values, lost = [], []
    for run in row_runs(row, runs, corners):
        got = run.figures().get(name)
        if not run.figures():
            if run.key not in failed:
                raise SheetError(f"row {row['name']}: run {run.path} printed no figures (failed; name it with --failed "
                                 "to accept that)")
            lost.append(run)
            continue
        if not got:
            raise SheetError(f"row {row['name']}: run {run.path} printed no {name}")
        values += [(run, v) for v in got]
    if not values:
        return {"values": [], "failed": lost, "source": "-"}
    sources = sorted({FIGURE_SOURCE.get(row["figure"]) or run_source(r) for r, _ in values})
    return {"values": values, "failed": lost, "source": ", ".join(sources)}


def summary(row, found):
    """(min, typ, max, min run, max run): typ is the median of the typical corner's runs; a statistic row has one
    value (the statistic over its samples) in typ."""
    values = np.array([v for _, v in found["values"]])
    if not len(values):
        return None, None, None, None, None
    statistic = row.get("statistic")
    if statistic:
        if statistic == "sigma":
            if len(values) < 2:
                raise SheetError(f"row {row['name']}: a sigma of {len(values)} value")
            return None, float(np.std(values, ddof=1)), None, None, None
        if statistic == "mean":
            return None, float(np.mean(values)), None, None, None
        raise SheetError(f"row {row['name']}: statistic {statistic} is not handled here")
    typical = [v for r, v in found["values"] if r.corner == TYPICAL]
    lo, hi = int(np.argmin(values)), int(np.argmax(values))
    return (float(values[lo]), float(np.median(typical)) if typical else None, float(values[hi]),
            found["values"][lo][0], found["values"][hi][0])


def fmt(value):
    if value is None:
        return "-"
    if value == 0 or 1e-2 <= abs(value) < 1e5:
        return f"{value:.4g}"
    return f"{value:.3g}"


def limit_text(row):
    if row["kind"] == "characteristic":
        return "-"
    parts = ([f">= {row['min']:g}"] if "min" in row else []) + ([f"<= {row['max']:g}"] if "max" in row else [])
    text = ", ".join(parts) or "reported"
    if row.get("statistic"):
        text = f"{row['statistic']}: {text}"
    if row.get("stretch"):
        text += " (stretch: gates nothing)"
    return text


def condition_text(row, corners, found):
    parts = [row.get("about", "").replace("|", "\\|")]
    have = [c for c in corners if c in {r.corner for r, _ in found["values"]} | {r.corner for r in found["failed"]}]
    parts.append("corner " + ", ".join(have) if len(have) < len(corners) else "every corner")
    for key, value in row.get("at", {}).items():
        value = value if isinstance(value, list) else [value]
        parts.append(f"{key} " + ", ".join(f"{v:g}" for v in value))
    if row.get("samples"):
        parts.append(f"{row['samples']} fixed seeds")
    return "; ".join(p for p in parts if p)


def table(build, commit, runs, corners, rows, failed):
    lines = [f"Generated by `python3 scripts/datasheet.py {build} {commit}"
             + "".join(f" --failed {f}" for f in sorted(failed)) + "` (make datasheet): do not edit.",
             "",
             f"# Electrical characteristics: CI run on {commit}",
             "",
             f"From the run folders of {build}/spec. min and max are over every run of the row (corners, points and "
             "seeds); typ is the median of the typical corner's runs; a statistic row gives its statistic in typ. "
             "Runs is the number of runs and the runs at the minimum and the maximum. Source: extracted core (the "
             "drawn ldo_core, Magic's capacitance, inside the schematic of the other blocks), schematic, model "
             "(model/ldo.va), Icarus (the logic's bench) or flow (OpenROAD on the logic). Corners: "
             + ", ".join(corners) + ".",
             ""]
    if failed:
        lines += ["Runs that failed in this CI run (named with --failed; left out of the rows below, which say so): "
                  + ", ".join(f"`{f}`" for f in sorted(failed)) + ".", ""]
    lines += ["| parameter | condition | min | typ | max | unit | limit | kind | source | runs |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    used = set()
    for row in rows:
        found = row_figures(row, runs, corners, failed)
        lo, typ, hi, at_lo, at_hi = summary(row, found)
        n = len({r.key for r, _ in found["values"]})
        where = f"{n} run{'s' if n != 1 else ''} of `{row['figure'].split('.')[0]}`"
        if at_lo is not None and n > 1:
            where += f"; min {at_lo.name}, max {at_hi.name}"
        if found["failed"]:
            where += "; FAILED, left out: " + ", ".join(r.name for r in found["failed"])
            used.update(r.key for r in found["failed"])
        lines.append(f"| {row['name']} | {condition_text(row, corners, found)} | {fmt(lo)} | {fmt(typ)} | {fmt(hi)} "
                     f"| {row.get('unit', '')} | {limit_text(row)} | {row['kind']} | {found['source']} | {where} |")
    unused = sorted(set(failed) - used)
    if unused:
        raise SheetError(f"--failed names runs that no row uses: {', '.join(unused)}")
    return "\n".join(lines) + "\n"


# ============================================================== curves

def new_figure(rows=1, cols=1, **kw):
    fig, axes = plt.subplots(rows, cols, figsize=FIGSIZE, dpi=DPI, **kw)
    return fig, axes


def save(fig, path, title):
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def data(run, file, columns):
    try:
        return read_wrdata(run.file(file), columns)
    except MeasureError as error:
        raise SheetError(str(error)) from None


def label(run, commit):
    return f"CI run on {commit}, {run_source(run)}"


def curve_startup(runs, commit, out):
    """Start-up at tt, 10 mA: VIN, VOUT, CAL_DONE and the trim code on their own axes."""
    run = find_run(runs, "startup", TYPICAL, rload=120.0)
    bits = [f"v(t{k})" for k in range(6)]
    d = data(run, "startup.dat", ["time", "v(vout)", "v(cal_done)", *bits])
    t = d["time"] * 1e6
    params = deck_params(run.file("run.sp"), ("vdd", "tramp", "tdip", "ten"))
    if "v(vin)" in d:
        vin, vin_label = d["v(vin)"], "VIN"
    else:
        if params["tdip"] * 1e6 < t[-1] or params["ten"] * 1e6 < t[-1]:
            raise SheetError(f"{run.path}: the run dips VIN or EN and saves no v(vin): its VIN is not plotted")
        vin = params["vdd"] * np.clip(d["time"] / params["tramp"], 0, 1)
        vin_label = "VIN source\n(deck's ramp)"
    half = float(np.max(d["v(cal_done)"])) / 2
    if not half > 0.3:
        raise SheetError(f"{run.path}: CAL_DONE never rises")
    code = sum((d[b] > half).astype(int) << k for k, b in enumerate(bits))
    fig, axes = new_figure(4, 1, sharex=True, gridspec_kw={"height_ratios": [1, 2, 1, 1.3]})
    axes[0].plot(t, vin, color="C3")
    axes[0].set_ylabel(vin_label, fontsize=7)
    axes[1].plot(t, d["v(vout)"], color="C0")
    axes[1].axhspan(VOUT_NOMINAL * 0.99, VOUT_NOMINAL * 1.01, color="green", alpha=0.15, label="1.2 V +-1%")
    axes[1].set_ylabel("VOUT (V)", fontsize=7)
    axes[1].legend(loc="lower right", fontsize=7)
    axes[2].plot(t, d["v(cal_done)"], color="C1")
    axes[2].set_ylabel("CAL_DONE (V)", fontsize=7)
    axes[3].step(t, code, where="post", color="C2")
    axes[3].set_ylabel("trim code", fontsize=7)
    axes[3].set_xlabel("time from the start of the VIN ramp (us)")
    for ax in axes:
        ax.tick_params(labelsize=7)
        ax.grid(alpha=0.3)
    save(fig, out / "startup_tt_10ma.png", f"Start-up, tt, VIN {params['vdd']:g} V, 10 mA ({run.name}); "
         f"{label(run, commit)}")


def curve_load_step(runs, commit, out):
    """VOUT through the load step 0 -> 10 mA -> 0 at every corner that ran it."""
    fig, ax = new_figure()
    chosen = sorted(runs.get("load_step", []), key=lambda r: r.name)
    if not chosen:
        raise SheetError("no run folder of bench load_step")
    esr = None
    for run in chosen:
        d = data(run, "load_step.dat", ["time", "v(vout)"])
        t_step = read_params(run.file("load_step.par"), ["t_step"])["t_step"]
        before = d["v(vout)"][d["time"] < t_step][-1]
        ax.plot((d["time"] - t_step) * 1e6, (d["v(vout)"] - before) * 1e3,
                label=f"{run.corner} (VIN {run.header()['vdd']:g} V)")
        m = re.search(r"^resr\s+\S+\s+\S+\s+(\S+)", run.file("run.sp").read_text(), re.MULTILINE | re.IGNORECASE)
        if not m or spice_number(m.group(1)) is None:
            raise SheetError(f"{run.path}/run.sp: no resr line with the capacitor's ESR")
        esr = spice_number(m.group(1))
    ax.set_xlabel("time from the step's start (us); 0 -> 10 mA in 1 us, back to 0 at 40 us")
    ax.set_ylabel("VOUT - VOUT before the step (mV)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    save(fig, out / "load_step.png", f"Load step, 1 uF with ESR {esr * 1e3:g} mohm; {label(chosen[0], commit)}")


def curve_loop(runs, commit, out):
    """Loop gain magnitude and phase at tt, 0 and 10 mA, both ESR ends."""
    fig, (ax1, ax2) = new_figure(2, 1, sharex=True)
    run = None
    for iload, color in ((0.0, "C0"), (0.01, "C1")):
        for esr, style in ((0.01, "-"), (0.1, "--")):
            run = find_run(runs, "loop", TYPICAL, iload=iload, esr=esr)
            dv = data(run, "loop_v.dat", ["frequency", "tv"])
            di = data(run, "loop_i.dat", ["frequency", "ti"])
            t = middlebrook(dv["tv"], di["ti"])
            text = f"{iload * 1e3:g} mA, ESR {esr * 1e3:g} mohm: PM {run.figure('pm_deg'):.1f} deg"
            ax1.semilogx(dv["frequency"], 20 * np.log10(np.abs(t)), style, color=color, label=text)
            ax2.semilogx(dv["frequency"], np.degrees(np.unwrap(np.angle(t))), style, color=color)
    ax1.axhline(0, color="grey", linewidth=0.6)
    ax1.set_ylabel("|T| (dB)")
    ax1.legend(fontsize=7)
    ax2.set_ylabel("phase of T (deg)")
    ax2.set_xlabel("frequency (Hz)")
    for ax in (ax1, ax2):
        ax.grid(alpha=0.3, which="both")
    save(fig, out / "loop_gain_tt.png", f"Loop gain (Middlebrook), tt, 1 uF; {label(run, commit)}")


def curve_psrr(runs, commit, out):
    """PSRR over frequency, transistors at every corner, and the model's where the model bench wrote it."""
    fig, ax = new_figure()
    chosen = sorted(runs.get("psrr", []), key=lambda r: r.name)
    if not chosen:
        raise SheetError("no run folder of bench psrr")
    missing = []
    for i, run in enumerate(chosen):
        d = data(run, "psrr.dat", ["frequency", "h"])
        ax.semilogx(d["frequency"], -20 * np.log10(np.abs(d["h"])), color=f"C{i}",
                    label=f"{run.corner}, {label(run, '').split(', ', 1)[1]}")
        model = [r for r in runs.get("model", []) if r.corner == run.corner and r.sample is None and not r.params]
        if model and (model[0].path / "model_psrr.dat").is_file():
            m = data(model[0], "model_psrr.dat", ["frequency", "h"])
            ax.semilogx(m["frequency"], -20 * np.log10(np.abs(m["h"])), "--", color=f"C{i}",
                        label=f"{run.corner}, model")
        else:
            missing.append(run.corner)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("PSRR (dB)")
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    note = f"; model not plotted at {', '.join(missing)} (no model_psrr.dat)" if missing else ""
    save(fig, out / "psrr.png", f"PSRR, 10 mA, 1 uF with ESR 10 mohm; CI run on {commit}{note}")


def trim_nominal(runs, corner):
    """The trim bench's runs without samples at CORNER whose parameters are just temp and vdd."""
    return sorted((r for r in runs.get("trim", []) if r.corner == corner and r.sample is None
                   and set(r.params) == {"temp", "vdd"}), key=lambda r: (r.params["vdd"], r.params["temp"]))


def vout_over_load(run, index):
    d = data(run, f"run_t{index}.dat", ["i-sweep", "v(vout)"])
    return d["i-sweep"], d["v(vout)"]


def curve_vout_load(runs, commit, out):
    """VOUT over 0-10 mA at tt, at the trim runs' temperatures with the code found there (run_t0)."""
    chosen = trim_nominal(runs, TYPICAL)
    if not chosen:
        raise SheetError("no trim run at tt with temp and vdd")
    fig, ax = new_figure()
    for i, run in enumerate(chosen):
        temp, vdd = run.header()["temp"], run.header()["vdd"]
        load, vout = vout_over_load(run, 0)
        ax.plot(load * 1e3, vout * 1e3, color=f"C{i}", label=f"{temp:g} C, VIN {vdd:g} V, code found there")
    ax.axhline(VOUT_NOMINAL * 1e3, color="grey", linewidth=0.6)
    ax.set_xlabel("load current (mA)")
    ax.set_ylabel("VOUT (mV)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    save(fig, out / "vout_load_tt.png",
         f"VOUT over load after calibration, tt, nominal part; {label(chosen[0], commit)}")


def curve_vout_temp(runs, commit, out, corners):
    """VOUT at 0 and 10 mA over temperature at each corner's process and each VIN, from the trim runs (run_t0)."""
    fig, axes = new_figure(1, 2, sharey=True)
    i, first = 0, None
    for corner in corners:
        chosen = trim_nominal(runs, corner)
        if not chosen:
            raise SheetError(f"no trim run at {corner} with temp and vdd")
        first = first or chosen[0]
        for vdd in sorted({r.params["vdd"] for r in chosen}):
            at = sorted((r for r in chosen if r.params["vdd"] == vdd), key=lambda r: r.header()["temp"])
            temps = [r.header()["temp"] for r in at]
            for ax, load in zip(axes, (0.0, 0.01)):
                vout = [np.interp(load, *vout_over_load(r, 0)) for r in at]
                ax.plot(temps, np.array(vout) * 1e3, "o-", color=f"C{i}", label=f"{corner}, VIN {vdd:g} V")
            i += 1
    for ax, text in zip(axes, ("no load", "10 mA")):
        ax.axhline(VOUT_NOMINAL * 1e3, color="grey", linewidth=0.6)
        ax.set_title(text, fontsize=8)
        ax.set_xlabel("temperature (C)")
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("VOUT (mV), code found at that temperature")
    axes[1].legend(fontsize=7)
    save(fig, out / "vout_temp.png", f"VOUT over temperature, each corner's process and passives; "
         f"{label(first, commit)}")


def curve_offsets(runs, commit, out):
    """Histograms of the untrimmed (code 32) and trimmed input offsets over the tt seeds."""
    chosen = sorted((r for r in runs.get("trim", []) if r.corner == TYPICAL and r.sample is not None and not r.params),
                    key=lambda r: r.sample)
    if not chosen:
        raise SheetError("no sampled trim run at tt")
    if [r.sample for r in chosen] != list(range(1, len(chosen) + 1)):
        raise SheetError(f"the tt trim seeds are {[r.sample for r in chosen]}, not 1..{len(chosen)}")
    untrimmed = [r.figure("offset_untrimmed_mv") for r in chosen]
    trimmed = [r.figure("offset_trimmed_mv") for r in chosen]
    fig, (ax1, ax2) = new_figure(1, 2)
    ax1.hist(untrimmed, bins=12, color="C0")
    ax1.set_xlabel("signed offset at the reset code 32 (mV)")
    ax1.set_title(f"untrimmed: sigma {np.std(untrimmed, ddof=1):.2f} mV", fontsize=8)
    ax2.hist(trimmed, bins=np.linspace(0, 1.6, 17), color="C2")
    ax2.axvline(1.5, color="C3", linestyle="--", label="limit 1.5 mV")
    ax2.set_xlabel("|offset| after the trim, latch included (mV)")
    ax2.set_title(f"trimmed: worst {max(trimmed):.2f} mV", fontsize=8)
    ax2.legend(fontsize=7)
    for ax in (ax1, ax2):
        ax.set_ylabel("seeds")
        ax.grid(alpha=0.3)
    save(fig, out / "offset_hist_tt.png", f"Input offset, {len(chosen)} seeds at tt; {label(chosen[0], commit)}")


# ============================================================== main

def build_all(build, commit, out, failed=(), limits=LIMITS, project=PROJECT, extra=EXTRA_ROWS):
    """Everything into a temporary folder, then moved into OUT (curves/ and characteristics.md) only if all of it
    was made."""
    build = Path(build)
    if not build.is_dir():
        raise SheetError(f"{build}: no such folder")
    corners, rows = load_rows(limits, project, extra)
    runs = load_runs(build, corners)
    failed = set(failed)
    known = {r.key for rs in runs.values() for r in rs}
    if failed - known:
        raise SheetError(f"--failed names runs that are not in {build}/spec: {', '.join(sorted(failed - known))}")
    for key in failed:
        bench, name = key.split("/")
        if next(r for r in runs[bench] if r.name == name).figures():
            raise SheetError(f"--failed {key}: that run printed figures")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out) as tmp:
        tmp = Path(tmp)
        (tmp / "curves").mkdir()
        text = table(build, commit, runs, corners, rows, failed)
        (tmp / "characteristics.md").write_text(text)
        curve_startup(runs, commit, tmp / "curves")
        curve_load_step(runs, commit, tmp / "curves")
        curve_loop(runs, commit, tmp / "curves")
        curve_psrr(runs, commit, tmp / "curves")
        curve_vout_load(runs, commit, tmp / "curves")
        curve_vout_temp(runs, commit, tmp / "curves", corners)
        curve_offsets(runs, commit, tmp / "curves")
        (out / "curves").mkdir(exist_ok=True)
        for png in sorted((tmp / "curves").iterdir()):
            shutil.move(str(png), out / "curves" / png.name)
        shutil.move(str(tmp / "characteristics.md"), out / "characteristics.md")
    return sorted(p.name for p in (out / "curves").iterdir())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("build", help="a signoff run's configuration folder, such as build/signoff/ductrim_ldo")
    parser.add_argument("commit", help="the commit the CI run was made on (named in every title)")
    parser.add_argument("--failed", action="append", default=[], metavar="BENCH/RUN",
                        help="a run that failed in CI and is left out (named in the table)")
    parser.add_argument("--out", default=str(ROOT / "docs"), help="where curves/ and characteristics.md go")
    args = parser.parse_args(argv)
    try:
        names = build_all(args.build, args.commit, args.out, args.failed)
    except SheetError as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}/characteristics.md and {len(names)} curves in {args.out}/curves")
    return 0


if __name__ == "__main__":
    sys.exit(main())
