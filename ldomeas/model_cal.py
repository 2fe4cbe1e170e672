"""The trim on the model (recorded command bench `model_cal`): python3 -m ldomeas.model_cal"""

import os
import re
import sys
import time

import numpy as np

from . import model as m
from .dac import CODES, carry_steps
from .errors import MeasureError
from .io import read_wrdata
from .ngrun import command_main, env_float
from .trim import latch_trip

COPIES = 12           # mismatch copies of the core and of the latch (30, as the transistors' seeds, took hours)
SAMPLES = 200
SEED = 20251226
LIMIT = 1.5e-3        # V: the trimmed offset's row
LATCH_SPAN = 0.04     # V: the latch's ramp, +-40 mV (its Pelgrom bound is 17 mV)
LATCH_STROBES = 40    # 2 MHz strobes along the ramp: 2 mV apart at the latch, 13 uV at the amplifier's input
STROBE = 500e-9       # s
STEPS_PER_CODE = 4    # sweep points from one code to the next
LATCH_SEED = 1001     # the latch's copies draw seeds LATCH_SEED, LATCH_SEED + 1, ...
WEIGHTS = ("vos32",) + tuple(f"w{k}" for k in range(m.BITS))


# ============================================================== pure parts (tested in tests/test_model_cal.py)

def weights_of(vos):
    """A copy's [Vos(32), W0 .. W5] from its offsets {code: Vos} at dac.CODES: W_k = Vos(32) - Vos(32 + 2^k) for
    k < 5, and W5 from the top carry step Vos(31) - Vos(32) = W5 - (W0 + ... + W4)."""
    steps = carry_steps(vos)
    w = [vos[32] - vos[32 + 2 ** k] for k in range(m.BITS - 1)]
    w.append(steps[m.BITS - 1] + sum(w))
    return [float(vos[32])] + [float(x) for x in w]


def code_steps(bit, high, codes=CODES):
    """The pwl points of one code line over the step variable: code i's bit held from i - 0.2 to i + 0.2, ramped to
    the next code's between (so a sweep in steps of 0.1 or finer passes each code at its whole step)."""
    pts = []
    for i, code in enumerate(codes):
        v = high if code >> bit & 1 else 0.0
        pts += [(i - 0.2, v), (i + 0.2, v)]
    return ", ".join(f"{x:g}, {y:g}" for x, y in pts)


def offset_at(code, vos32, w):
    """The amplifier's offset at a code: Vos(32) - sum_k (b_k(code) - b_k(32)) W_k (as model/ldo.va)."""
    ref = 1 << (m.BITS - 1)
    return vos32 - sum(((code >> k & 1) - (ref >> k & 1)) * w[k] for k in range(m.BITS))


def sar(vos32, w, gain, trip):
    """The SAR of rtl/ldo_cal.sv on a sample: from the MSB, set the bit, keep it when the latch decides 0, i.e.
    when gain*(-offset at the trial code) does not exceed the latch's trip point. Returns the code."""
    if not gain > 0:
        raise MeasureError(f"the SAR needs a positive gain, not {gain}")
    code = 0
    for k in reversed(range(m.BITS)):
        trial = code | (1 << k)
        if not gain * -offset_at(trial, vos32, w) > trip:
            code = trial
    return code


def draw(rows, n, seed):
    """n samples of a multivariate normal with the rows' mean and covariance (rows: copies x variables)."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[0] < rows.shape[1] + 2 or not np.all(np.isfinite(rows)):
        raise MeasureError(f"{rows.shape[0]} copies cannot give the covariance of {rows.shape[-1]} variables")
    rng = np.random.default_rng(seed)
    return rng.multivariate_normal(rows.mean(axis=0), np.cov(rows, rowvar=False), size=n, method="eigh")


def summary(untrimmed, trimmed, bound, codes, limit=LIMIT):
    """The figures of the samples through the model (V in, mV out)."""
    untrimmed, trimmed, bound = (np.asarray(x, dtype=float) for x in (untrimmed, trimmed, bound))
    if untrimmed.size < 2 or not (untrimmed.size == trimmed.size == bound.size == len(codes)):
        raise MeasureError("the samples' figures differ in number")
    return {
        "untrimmed_sigma_mv": float(np.std(untrimmed, ddof=1)) * 1e3,
        "untrimmed_mean_mv": float(np.mean(untrimmed)) * 1e3,
        "trimmed_sigma_mv": float(np.std(trimmed, ddof=1)) * 1e3,
        "trimmed_max_mv": float(np.max(bound)) * 1e3,
        "yield_pct": 100.0 * float(np.mean(bound <= limit)),
        "code_min": float(min(codes)),
        "code_max": float(max(codes)),
    }


# ============================================================== the block runs and the model's run

class CalBench(m.Bench):
    def core_codes(self, gain):
        """COPIES copies of the core with the kit's mismatch, each in its own loop, one deck. The code lines move
        through dac.CODES along one DC sweep of a step variable (code i at step i, each bit ramped between the
        codes), so every code after the first starts from the last solution: a fresh operating point a code took
        5 to 15 minutes. Returns rows [Vos(32), W0 .. W5], one a copy."""
        header = self.dir / "header_mismatch.spice"
        header.write_text(m.mismatch_header(self.header.read_text()))
        lines = [
            f"model_cal bench, block run: {COPIES} copies of the error amplifier and DAC (ldo_core) in their loops, "
            "kit mismatch on",
            "* Written by ldomeas.model_cal: each copy draws its own mismatch (fixed seed); the code lines step",
            "* through the codes along one sweep of vstep.",
            f".include {header}", f".include {self.netlist}",
            "vvin vin_s 0 {vdd}", "rvin vin_s vin 0.1", "vvref vref_s 0 0.6", "rvref vref_s vref 1k",
            "vvaon vaon_s 0 {vdd_aon}", "rvaon vaon_s vddaon 1", "von on_s 0 {vdd}", "ron on_s on_h 1k",
            "vstep step 0 0", "rstep step 0 1k",
        ]
        for b in range(m.BITS):
            lines += [f"bt{b} t{b}_s 0 v = pwl(v(step), {code_steps(b, self.vdd_aon)})", f"rt{b} t{b}_s t{b} 1k"]
        for k in range(COPIES):
            lines += m.loop_copy(k, [f"t{b}" for b in range(m.BITS)])
        cols = m.loop_columns(COPIES)
        last = len(CODES) - 1
        lines += [".option rshunt=1e12 klu", ".control", "set num_threads=1", "set wr_singlescale",
                  "set wr_vecnames", "option numdgt=10", "save v(step) " + " ".join(cols),
                  f"dc vstep 0 {last} {1 / STEPS_PER_CODE:.6g}", "wrdata codes.dat v(step) " + " ".join(cols),
                  ".endc", ".end"]
        self.run("codes", {}, "\n".join(lines) + "\n")
        d = read_wrdata(self.dir / "codes.dat", ["v(step)"] + cols)
        offsets = {}
        for i, code in enumerate(CODES):
            at = np.nonzero(np.abs(d["v(step)"] - i) < 1e-6)[0]
            if at.size != 1:
                raise MeasureError(f"codes.dat: no single point at step {i} (code {code})")
            k0 = int(at[0])
            try:
                offsets[code] = m.loop_offsets(d["v(vref)"][k0:k0 + 1],
                                               [d[f"v(inp{k})"][k0:k0 + 1] for k in range(COPIES)],
                                               [d[f"v(out{k})"][k0:k0 + 1] for k in range(COPIES)],
                                               [d[f"v(dio{k})"][k0:k0 + 1] for k in range(COPIES)], gain)
            except MeasureError as error:
                raise MeasureError(f"codes.dat, code {code}: {error}") from None
        rows = [weights_of({c: offsets[c][k] for c in CODES}) for k in range(COPIES)]
        if np.ptp([r[0] for r in rows]) == 0:
            raise MeasureError("codes: every copy has the same offset: the mismatch is off")
        return np.array(rows)

    def latch_copies(self, vcm):
        """COPIES copies of ldo_latch, one a deck (each with its own seed), strobed at 2 MHz through a kit buffer and
        the level shifter, the inputs from sources through 1 kohm: inn at vcm, inp = inn + a ramp over +-LATCH_SPAN.
        Returns the trip points (V at the latch's input; the decision is 1 above it). Thirty copies in one deck
        stopped on 'timestep too small' wherever they switched together; one a deck runs as the trim bench's does."""
        base = m.mismatch_header(self.header.read_text())
        if len(re.findall(r"^\.option\s+seed=\d+\s*$", base, re.MULTILINE)) != 1:
            raise MeasureError("the header has no single '.option seed=N' line to vary between the latch's copies")
        tstop = LATCH_STROBES * STROBE
        cols = ["v(clk)", "v(p)", "v(n)", "v(q)"]
        trips = []
        for k in range(COPIES):
            header = self.dir / f"header_latch{k}.spice"
            header.write_text(re.sub(r"^\.option\s+seed=\d+\s*$", f".option seed={LATCH_SEED + k}", base,
                                     flags=re.MULTILINE))
            lines = [
                f"model_cal bench, block run: the calibration latch (ldo_latch), kit mismatch on, copy {k}",
                "* Written by ldomeas.model_cal: strobed at 2 MHz under a slow ramp of its input difference.",
                f".include {header}", f".include {self.netlist}",
                "vvin vin_s 0 {vdd}", "rvin vin_s vin 0.1", "vvaon vaon_s 0 {vdd_aon}", "rvaon vaon_s vddaon 1",
                f"vln ln_s 0 {vcm:.6g}", f"vlp lp_s 0 pwl(0 {vcm - LATCH_SPAN:.6g} {tstop:.6g} {vcm + LATCH_SPAN:.6g})",
                "rlp lp_s p 1k", "rln ln_s n 1k",
                "vstb stb_s 0 pulse(0 {vdd_aon} 250n 1n 1n 249n 500n)", "xbstb stb stb_s vddaon 0 sg13g2_buf_1",
                "xls vin vddaon 0 stb clk clkb ldo_lsup", "xl vin 0 p n clk q ldo_latch",
                ".option rshunt=1e12 method=gear reltol=1e-4 klu", ".control", "set num_threads=1",
                "set wr_singlescale", "set wr_vecnames", "option numdgt=8", "save " + " ".join(cols),
                "* steps of at most 1 ns: with 2 ns a copy stopped on 'timestep too small' at vin mid-ramp",
                f"tran 0.5n {tstop:.6g} 0 1n", f"wrdata latch{k}.dat " + " ".join(cols), ".endc", ".end",
            ]
            self.run(f"latch{k}", {}, "\n".join(lines) + "\n")
            d = read_wrdata(self.dir / f"latch{k}.dat", cols)
            try:
                trip, _, polarity = latch_trip(next(iter(d.values())), d["v(clk)"], d["v(p)"] - d["v(n)"], d["v(q)"],
                                               self.vdd / 2, self.vdd / 2)
            except MeasureError as error:
                raise MeasureError(f"latch{k}.dat: {error}") from None
            if polarity != 1:
                raise MeasureError(f"latch{k}.dat: q falls as inp rises above inn")
            trips.append(trip)
        if np.ptp(trips) == 0:
            raise MeasureError("latch: every copy trips at the same point: the mismatch is off")
        return np.array(trips)

    def samples_through_model(self, osdi, params, draws, codes):
        """Each sample as an instance of model/ldo.va at no load, at code 32 and at its found code, and one nominal
        instance (no offset): the offsets beta*(VOUT - VOUT(nominal)), (at 32, at the found code)."""
        lines = ["model_cal bench, the samples through the Verilog-A model at no load",
                 f".include {self.header}", "vvin vin 0 {vdd}", "vvref vref 0 0.6"]
        base = " ".join(f"{k}={v:.9g}" for k, v in params.items() if k not in ("vos", "trim"))

        def inst(name, vos32, w, code):
            ws = " ".join(f"w{k}={w[k]:.9g}" for k in range(m.BITS))
            return [f"n{name} vin vref o{name} 0 m{name}", f".model m{name} ldo_model {base} vos={vos32:.9g} {ws} "
                    f"trim={code}"]

        nominal_w = [2 ** k * 0.5e-3 for k in range(m.BITS)]
        lines += inst("nom", 0.0, nominal_w, 32)
        names = []
        for i, (row, code) in enumerate(zip(draws, codes)):
            lines += inst(f"u{i}", row[0], row[1:], 32) + inst(f"t{i}", row[0], row[1:], code)
            names.append(i)
        cols = ["v(onom)"] + [f"v(ou{i})" for i in names] + [f"v(ot{i})" for i in names]
        lines += [".control", f"pre_osdi {osdi}", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  "option numdgt=10", "op", "wrdata samples.dat " + " ".join(cols), ".endc", ".end"]
        self.run("samples", {}, "\n".join(lines) + "\n")
        d = read_wrdata(self.dir / "samples.dat", cols)
        nom = float(d["v(onom)"][0])
        beta = params["beta"]
        untrimmed = np.array([beta * (float(d[f"v(ou{i})"][0]) - nom) for i in names])
        trimmed = np.array([beta * (float(d[f"v(ot{i})"][0]) - nom) for i in names])
        return untrimmed, trimmed


def measure(bench):
    start = time.monotonic()
    osdi = bench.compile_model()
    params, _ = m.fit_model(bench)
    gain = params["a0"]
    rows = bench.core_codes(gain)
    trips = bench.latch_copies(params["vdio"])
    draws = draw(rows, SAMPLES, SEED)
    rng = np.random.default_rng(SEED + 1)
    latch = np.mean(trips) + np.std(trips, ddof=1) * rng.standard_normal(SAMPLES)
    codes = [sar(row[0], row[1:], gain, lat) for row, lat in zip(draws, latch)]
    untrimmed, trimmed = bench.samples_through_model(osdi, params, draws, codes)
    # the model's own offsets against the equation the search used: the same numbers, or the model is not the one
    expect = np.array([offset_at(c, row[0], row[1:]) for row, c in zip(draws, codes)])
    if np.max(np.abs(trimmed - expect)) > 2e-6:
        raise MeasureError(f"the model's trimmed offsets differ from the search's by up to "
                           f"{np.max(np.abs(trimmed - expect)) * 1e6:.3g} uV")
    bound = np.abs(trimmed) + np.abs(latch) / gain
    figures = summary(untrimmed, trimmed, bound, codes)
    w = rows[:, 1:]
    figures.update({
        "copies_vos32_sigma_mv": float(np.std(rows[:, 0], ddof=1)) * 1e3,
        "copies_vos32_mean_mv": float(np.mean(rows[:, 0])) * 1e3,
        **{f"copies_w{k}_mean_mv": float(np.mean(w[:, k])) * 1e3 for k in range(m.BITS)},
        **{f"copies_w{k}_sigma_uv": float(np.std(w[:, k], ddof=1)) * 1e6 for k in range(m.BITS)},
        "copies_latch_mean_mv": float(np.mean(trips)) * 1e3,
        "copies_latch_sigma_mv": float(np.std(trips, ddof=1)) * 1e3,
        "model_vs_search_uv": float(np.max(np.abs(trimmed - expect))) * 1e6,
        "ota_gain": gain,
        "run_s": time.monotonic() - start,
    })
    return figures


def main(argv=None):
    def measure_with(args, folder, header, netlist):
        bench = CalBench(folder, header, netlist, env_float("SIGNOFF_VDD"), env_float("SIGNOFF_VDD_AON"),
                         os.environ.get("PDK_ROOT", "/opt/pdk"))
        return bench, measure(bench)
    return command_main("ldomeas.model_cal", __doc__, measure_with, argv)


if __name__ == "__main__":
    sys.exit(main())
