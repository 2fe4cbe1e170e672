"""Tests of the trim bench's measurements (ldomeas.trim, ldomeas.trim_net) on signals with known answers."""

from pathlib import Path
import re

import numpy as np
import pytest

from ldomeas import MeasureError
from ldomeas import trim, trim_net

CASES = Path(__file__).parent / "cases" / "trim"
ROOT = Path(__file__).resolve().parents[1]


# ---------------------------------------------------------------- the code from six line voltages

def test_code_from_bits_lsb_first():
    assert trim.code_from_bits([1.2, 0, 0, 0, 0, 1.2], 1.2) == 33
    assert trim.code_from_bits([0.01, 1.19, 0, 1.1, 0, 1.2], 1.2) == 32 + 8 + 2
    assert trim.code_from_bits([1.08] * 6, 1.08) == 63
    assert trim.code_from_bits([0] * 6, 1.32) == 0


@pytest.mark.parametrize("levels, words", [
    ([1.2, 0, 0.6, 0, 0, 1.2], "t2"),            # half-way: undecided
    ([1.2, 0, 0, 0, 1.2], "5 trim lines"),
    ([1.2, 0, 0, 0, float("nan"), 0], "not finite"),
])
def test_code_from_bits_refuses(levels, words):
    with pytest.raises(MeasureError, match=words):
        trim.code_from_bits(levels, 1.2)


def test_bits_of_round_trip():
    for code in (0, 1, 32, 45, 63):
        assert trim.code_from_bits([1.2 * b for b in trim.bits_of(code)], 1.2) == code
    with pytest.raises(MeasureError):
        trim.bits_of(64)


# ---------------------------------------------------------------- crossing -> offset, gain

def _ota(inp, inn, vos, gain=100.0, swing=1.0):
    """out - dio of an amplifier with offset vos (input-referred, inp side), saturating at +-swing."""
    return swing * np.tanh(gain * (inp - inn - vos) / swing)


@pytest.mark.parametrize("vos", [2.1e-3, -7.3e-3, 0.0004])
def test_offset_at_crossing(vos):
    inp = np.arange(0.568, 0.6325, 0.001)
    inn = np.full_like(inp, 0.6)
    dio = np.full_like(inp, 1.5)
    out = dio + _ota(inp, inn, vos)
    found, x0, i = trim.offset_at_crossing(inp, inn, out, dio)
    assert found == pytest.approx(vos, abs=2e-6)       # 1 mV steps, linear interpolation
    assert x0 == pytest.approx(0.6 + vos, abs=2e-6)
    assert inp[i] <= x0 <= inp[i + 1]
    # the same sweep run downwards gives the same answer
    back = trim.offset_at_crossing(inp[::-1], inn[::-1], out[::-1], dio[::-1])[0]
    assert back == pytest.approx(found, abs=1e-12)


def test_offset_sign_follows_inp_side():
    """out rises with inp: an offset of +2 mV means out = dio needs inp 2 mV above inn."""
    inp = np.linspace(0.59, 0.61, 21)
    out = 1.5 + 100 * (inp - 0.602)
    vos = trim.offset_at_crossing(inp, np.full_like(inp, 0.6), out, np.full_like(inp, 1.5))[0]
    assert vos == pytest.approx(+0.002, abs=1e-9)


def test_offset_without_crossing_fails():
    inp = np.linspace(0.59, 0.61, 21)
    with pytest.raises(MeasureError, match="never crosses"):
        trim.offset_at_crossing(inp, np.full_like(inp, 0.6), np.full_like(inp, 1.6), np.full_like(inp, 1.5))


def test_gain_at_crossing():
    inp = np.arange(0.568, 0.6325, 0.001)
    y = _ota(inp, 0.6, 0.0021, gain=87.0, swing=1.0)
    x0 = trim.offset_at_crossing(inp, np.full_like(inp, 0.6), y, np.zeros_like(inp))[1]
    assert trim.gain_at(inp, y, x0) == pytest.approx(87.0, rel=2e-3)
    assert trim.gain_at(inp[::-1], y[::-1], x0) == pytest.approx(87.0, rel=2e-3)
    with pytest.raises(MeasureError, match="outside"):
        trim.gain_at(inp, y, 0.7)


# ---------------------------------------------------------------- latch trip point from a strobed ramp

def _strobed_ramp(trip, v0=-0.04, v1=0.04, strobes=16, period=500e-9, invert=False, flip_at=None):
    """A latch with trip point `trip`, strobed by clk (high from 250 ns in each period), input ramped linearly so
    that it is v0 at the first rise and v1 at the last; q follows the decision 5 ns after each rise."""
    t_rise = 250e-9 + period * np.arange(strobes)
    tstop = strobes * period
    t = np.unique(np.concatenate([np.linspace(0, tstop, 4001), t_rise - 0.5e-9, t_rise + 0.5e-9,
                                  t_rise + 4.9e-9, t_rise + 5.1e-9]))
    slope = (v1 - v0) / (t_rise[-1] - t_rise[0])
    vdiff = v0 + slope * (t - t_rise[0])
    clk = np.where(((t - 250e-9) % period < period / 2) & (t >= 250e-9 - 0.5e-9), 3.3, 0.0)
    clk = np.interp(t, t, clk)
    q = np.zeros_like(t)
    state = 0.0
    for k, tr in enumerate(t_rise):
        decision = (v0 + slope * (tr - t_rise[0])) > trip
        if invert:
            decision = not decision
        if flip_at is not None and k == flip_at:
            decision = not decision
        state = 1.2 if decision else 0.0
        q[t >= tr + 5e-9] = state
    return t, clk, vdiff, q


@pytest.mark.parametrize("trip", [0.0033, -0.0121, 0.0])
def test_latch_trip_from_ramp(trip):
    t, clk, vdiff, q = _strobed_ramp(trip)
    found, step, polarity = trim.latch_trip(t, clk, vdiff, q, 1.65, 0.6)
    assert step == pytest.approx(0.08 / 15, rel=1e-3)
    assert abs(found - trip) <= step / 2 + 1e-9
    assert polarity == 1


def test_latch_trip_inverted_polarity_is_reported():
    t, clk, vdiff, q = _strobed_ramp(0.002, invert=True)
    assert trim.latch_trip(t, clk, vdiff, q, 1.65, 0.6)[2] == -1


def test_latch_trip_outside_ramp_fails():
    t, clk, vdiff, q = _strobed_ramp(0.05)
    with pytest.raises(MeasureError, match="outside the ramp"):
        trim.latch_trip(t, clk, vdiff, q, 1.65, 0.6)


def test_latch_trip_three_changes_give_the_band():
    # one strobe flipped well before the trip: three changes; the bound takes the change farthest from 0 and the
    # band from the first change to the last, so it covers the true trip (+10 mV) and the flipped strobe's input
    t, clk, vdiff, q = _strobed_ramp(0.01, flip_at=3)
    found, band, polarity = trim.latch_trip(t, clk, vdiff, q, 1.65, 0.6)
    single_step = 0.08 / 15
    assert polarity == 1
    assert abs(found) > 0.01 - single_step  # farther from 0 than the true trip less a step: the flipped strobe
    assert band > 2 * single_step           # wider than one step
    assert band >= abs(0.01 - found) - single_step


def test_latch_trip_even_changes_fail():
    # trip outside the ramp, one strobe flipped: the decision goes 0 -> 1 -> 0, no trip point bracketed
    t, clk, vdiff, q = _strobed_ramp(0.05, flip_at=3)
    with pytest.raises(MeasureError, match="changes 2 times"):
        trim.latch_trip(t, clk, vdiff, q, 1.65, 0.6)


def test_latch_trip_needs_strobes():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="strobe"):
        trim.latch_trip(t, np.zeros_like(t), t, np.zeros_like(t), 1.65, 0.6)


def test_offset_bound_adds_latch_through_gain():
    assert trim.offset_bound(-1e-3, 10e-3, 100.0) == pytest.approx(1.1e-3)
    assert trim.offset_bound(1e-3, -10e-3, -100.0, latch_step=4e-3) == pytest.approx(1e-3 + 12e-3 / 100)
    with pytest.raises(MeasureError):
        trim.offset_bound(1e-3, 1e-3, 0.0)


# ---------------------------------------------------------------- sweeps: worst-of and values in either order

def test_vout_error_worst_of_sweep_in_both_orders():
    load = np.linspace(0, 0.01, 21)
    vout = 1.2 + 0.004 - 1.1 * load          # +4 mV at no load, -7 mV at 10 mA
    assert trim.vout_error_mv(load, vout) == pytest.approx(7.0)
    assert trim.vout_error_mv(load[::-1], vout[::-1]) == pytest.approx(7.0)
    assert trim.vout_error_mv(load, 2.4 - vout) == pytest.approx(7.0)   # sign does not matter


def test_value_at_both_orders():
    x = np.linspace(0, 0.01, 11)
    y = 0.3 - 50 * x
    assert trim.value_at(x, y, 0.0) == pytest.approx(0.3)
    assert trim.value_at(x[::-1], y[::-1], 0.01) == pytest.approx(-0.2)
    with pytest.raises(MeasureError, match="outside"):
        trim.value_at(x, y, 0.02)


def test_other_temperature_and_lsb_pair():
    assert trim.other_temperature(27) == 125 and trim.other_temperature(-40) == 125
    assert trim.other_temperature(125) == -40 and trim.other_temperature(27.5) == -40
    assert trim.lsb_pair(33) == (33, 34) and trim.lsb_pair(0) == (0, 1) and trim.lsb_pair(63) == (62, 63)


# ---------------------------------------------------------------- the same mismatch in every deck

def test_ip_draws_ignore_nodes_and_other_instances():
    a = trim.ip_draws((CASES / "listing_a.txt").read_text())
    b = trim.ip_draws((CASES / "listing_b.txt").read_text())
    assert set(a) == {"n.xldo.xcore.xota.xp1.nsg13_hv_pmos", "xldo.xcore.xota.xrl1:res_rppd",
                      "n.xldo.xlatch.xm1.nsg13_hv_pmos"}
    assert dict(a["n.xldo.xcore.xota.xp1.nsg13_hv_pmos"])["delvto"] == "-1.368878811320308e-03"
    # b joins the latch to lat_p and has other cells outside the macro: same draws
    assert trim.compare_draws({"a": a, "b": b}) == 3


def test_compare_draws_catches_a_different_draw():
    a = trim.ip_draws((CASES / "listing_a.txt").read_text())
    c = trim.ip_draws((CASES / "listing_c.txt").read_text())
    with pytest.raises(MeasureError, match="different values"):
        trim.compare_draws({"a": a, "c": c})
    with pytest.raises(MeasureError, match="different elements"):
        trim.compare_draws({"a": a, "d": {k: v for k, v in a.items() if "xrl1" not in k}})
    with pytest.raises(MeasureError, match="no element"):
        trim.compare_draws({"e": {}, "a": a})


# ---------------------------------------------------------------- netlist composition and deck filling

def _cells():
    return (ROOT / "spice/ldo_insel.sp").read_text() + (ROOT / "spice/ldo_latch.sp").read_text()


def test_compose_top_only_rewires():
    top = (ROOT / "spice/ldo_top.sp").read_text()
    tb = trim_net.compose_top(top, _cells())
    ports = trim_net.subckt_ports(tb, trim_net.TB_CELL)
    assert ports == trim_net.subckt_ports(top, "ldo_top") + list(trim_net.EXTRA_PORTS)
    lines = {l.split()[0]: l.split() for l in tb.splitlines() if l[:1].lower() in "xrc" and l.strip()}
    assert lines["xinsel"][1:6] == ["vin", "vss", "fbs", "vsel", "inp"]
    assert lines["xlatch"][1:5] == ["vin", "vss", "lat_p", "lat_n"]
    # every other element line is the same, in the same order
    strip = lambda text: [l.split("$")[0].split() for l in text.splitlines()
                          if l.strip() and l[0].lower() in "xrclm" and not l.lower().startswith(("xinsel", "xlatch"))]
    assert strip(tb) == strip(top)


def test_compose_top_refuses_an_unexpected_macro():
    top = (ROOT / "spice/ldo_top.sp").read_text()
    no_latch = "\n".join(l for l in top.splitlines() if not l.startswith("xlatch"))
    with pytest.raises(MeasureError, match="one selector and one latch"):
        trim_net.compose_top(no_latch, _cells())
    with pytest.raises(MeasureError, match="no .subckt ldo_latch"):
        trim_net.compose_top(top, (ROOT / "spice/ldo_insel.sp").read_text())


def test_fill_and_logic_standin():
    assert trim_net.fill("a @X@ b @Y_2@", {"x": 1, "y_2": "q"}) == "a 1 b q"
    with pytest.raises(MeasureError, match="unfilled"):
        trim_net.fill("a @X@ @Z@", {"x": 1})
    with pytest.raises(MeasureError, match="no field"):
        trim_net.fill("a @X@", {"x": 1, "w": 2})
    text = trim_net.logic_standin((ROOT / "benches/inc/cal_logic.sp").read_text())
    model = next(l for l in text.splitlines() if "sim_args" in l and not l.startswith("*"))
    assert 'sim_args=["./ldo_cal_cosim.vvp"]' in model


def test_templates_fill_completely():
    """Every deck template is filled by exactly the fields the bench gives it."""
    common = {"header": "h", "netlist": "n"}
    own = {"cal": ["half", "tstop", "tramp", "options", "tmax"], "offs": ["sweeps"], "run": ["ties", "analyses"],
           "latch": ["span", "vcm", "vlp0", "vlp1", "tstop", "ties", "options", "tmax"]}
    for name, fields in own.items():
        text = trim_net.fill((ROOT / f"benches/trim/{name}.sp").read_text(), {**common, **{f: "1" for f in fields}})
        first = next(l for l in text.splitlines() if l.lower().startswith(("x", "v", "r", "a", "l", "c")))
        assert first.startswith("xldo ")       # the macro is the first instance of every deck


# ---------------------------------------------------------------- reading what the decks wrote

@pytest.fixture
def calfolder(tmp_path):
    def make(source):
        (tmp_path / "cal.dat").write_text((CASES / source).read_text())
        return tmp_path
    return make


def test_read_cal(calfolder):
    code, t_done = trim.read_cal(calfolder("cal_ok.dat"), 1.2)
    assert code == 45
    assert t_done == pytest.approx(30.05e-6, abs=1e-9)


def test_read_cal_garbled_or_missing(calfolder, tmp_path):
    with pytest.raises(MeasureError, match="not finite"):
        trim.read_cal(calfolder("cal_garbled.dat"), 1.2)
    (tmp_path / "cal.dat").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        trim.read_cal(tmp_path, 1.2)


def test_read_cal_needs_1us_after_done(calfolder, tmp_path):
    folder = calfolder("cal_ok.dat")
    lines = (folder / "cal.dat").read_text().splitlines()
    (folder / "cal.dat").write_text("\n".join(lines[:-2]) + "\n")   # ends at 30.1 us
    with pytest.raises(MeasureError, match="after CAL_DONE"):
        trim.read_cal(folder, 1.2)


def _write(path, names, columns):
    rows = np.column_stack(columns)
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.10e}" for v in r) for r in rows) + "\n")


def test_read_offset_and_missing_column(tmp_path):
    inp = np.arange(0.568, 0.6325, 0.001)
    dio = 1.5 + 0.01 * (inp - 0.6)
    _write(tmp_path / "o.dat", ["v-sweep", *trim.OFFS_COLUMNS], [inp, inp, np.full_like(inp, 0.6), dio + _ota(inp, 0.6, -0.003), dio])
    got = trim.read_offset(tmp_path / "o.dat")
    assert got["vos"] == pytest.approx(-0.003, abs=2e-6)
    assert got["gain"] == pytest.approx(100, rel=5e-3)       # the secant over the 1 mV segment
    assert got["dio"] == pytest.approx(1.5 + 0.01 * -0.003, abs=1e-6)
    _write(tmp_path / "p.dat", ["v-sweep", "v(xldo.inp)", "v(vref)", "v(out)"], [inp, inp, inp, inp])
    with pytest.raises(MeasureError, match="no column v\\(dio\\)"):
        trim.read_offset(tmp_path / "p.dat")


def test_read_run(tmp_path):
    load = np.linspace(0, 0.01, 21)
    vout = 1.2 + 0.004 - 1.1 * load
    out_dio = 0.25 - 50 * load
    _write(tmp_path / "r.dat", ["i-sweep", *trim.RUN_COLUMNS],
           [load, vout, 1.3 + out_dio, np.full_like(load, 1.3), np.full_like(load, 0.6)])
    got = trim.read_run(tmp_path / "r.dat")
    assert got["err"] == pytest.approx(7.0)
    assert got["od0"] == pytest.approx(250) and got["od10"] == pytest.approx(-250)
    assert got["cl"] == pytest.approx(2.0)
    _write(tmp_path / "s.dat", ["i-sweep", *trim.RUN_COLUMNS], [load / 2, vout, vout, vout, vout])
    with pytest.raises(MeasureError, match="does not sweep"):
        trim.read_run(tmp_path / "s.dat")


def test_main_without_run_folder_prints_no_figure(capsys, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "SIGNOFF_DIR" in captured.err


def test_log_classification():
    """A `stop when` pause is not a failure; a timestep abort is, even glued to a progress line."""
    pause = "x\ndoAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\n8 : condition met\n"
    assert trim.FATAL.search(trim.PAUSE.sub("", pause)) is None
    assert trim.FATAL.search(pause) is not None
    abort = " Reference value :  5.02019e-07doAnalyses: TRAN:  Timestep too small; time = 5e-07\ntran simulation(s) aborted"
    found = trim.FATAL.search(trim.PAUSE.sub("", abort))
    assert "timestep too small" in abort[found.start():].splitlines()[0].lower()
    assert trim.FATAL.search("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n") is None


# ---------------------------------------------------------------- the worst trip point of a noisy latch, both orders

STEP = 0.08 / 15          # _strobed_ramp's input step between strobes


def _mid(k):
    """The input half-way between strobes k and k + 1 of _strobed_ramp's default ramp."""
    return -0.04 + (k + 0.5) * STEP


@pytest.mark.parametrize("trip, flip, worst, band", [
    (0.01, 3, _mid(2), 8 * STEP),       # the flipped strobe below 0, farther out than the trip: it is the worst
    (-0.01, 12, _mid(12), 8 * STEP),    # the same mirrored: the worst is the last change, above 0
    (0.03, 7, _mid(13), 8 * STEP),      # the flipped strobe at 0 V, the true trip farther out: the trip is the worst
])
def test_latch_trip_takes_the_change_farthest_from_zero(trip, flip, worst, band):
    t, clk, vdiff, q = _strobed_ramp(trip, flip_at=flip)
    found, width, polarity = trim.latch_trip(t, clk, vdiff, q, 1.65, 0.6)
    assert found == pytest.approx(worst, abs=1e-5)       # each strobe's input read at its clock edge
    assert width == pytest.approx(band, abs=1e-5)
    assert polarity == 1


def test_latch_trip_on_a_falling_ramp():
    # the ramp run downwards: the same trip point and step, polarity still +1 (q high for the higher input)
    t, clk, vdiff, q = _strobed_ramp(0.0033, v0=0.04, v1=-0.04)
    found, step, polarity = trim.latch_trip(t, clk, vdiff, q, 1.65, 0.6)
    assert abs(found - 0.0033) <= STEP / 2 + 1e-9 and step == pytest.approx(STEP, rel=1e-3)
    assert polarity == 1


# ---------------------------------------------------------------- reading latch.dat

def _latch_file(path, trip, invert=False, columns=trim.LATCH_COLUMNS):
    t, clk, vdiff, q = _strobed_ramp(trip, invert=invert)
    vcm = 1.3
    _write(path, columns, [t, clk, vcm + vdiff / 2, vcm - vdiff / 2, q])
    return path


@pytest.mark.parametrize("trip", [0.0071, -0.0213])
def test_read_latch_known_trip(tmp_path, trip):
    found, step, polarity = trim.read_latch(_latch_file(tmp_path / "latch.dat", trip), 1.2)
    assert step == pytest.approx(STEP, rel=1e-3)
    assert abs(found - trip) <= STEP / 2 + 1e-9
    assert polarity == 1
    assert trim.read_latch(_latch_file(tmp_path / "inv.dat", trip, invert=True), 1.2)[2] == -1


def test_read_latch_thresholds_from_clk_and_vddaon(tmp_path):
    # cmp's threshold is VDDAON/2: with VDDAON 3 V, q's 1.2 V high reads as 0 at every strobe: no trip point
    with pytest.raises(MeasureError, match="outside the ramp"):
        trim.read_latch(_latch_file(tmp_path / "latch.dat", 0.0071), 3.0)


def test_read_latch_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        trim.read_latch(tmp_path / "none.dat", 1.2)
    columns = ["time", "v(xldo.clk_h)", "v(lat_p)", "v(lat_x)", "v(cmp)"]
    with pytest.raises(MeasureError, match="no column v\\(lat_n\\)"):
        trim.read_latch(_latch_file(tmp_path / "cols.dat", 0.0071, columns=columns), 1.2)
    path = _latch_file(tmp_path / "nan.dat", 0.0071)
    lines = path.read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:-1] + ["nan"])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not finite"):
        trim.read_latch(path, 1.2)


# ---------------------------------------------------------------- read_cal: a trim line moving after CAL_DONE

def test_read_cal_line_changing_after_done_fails(calfolder):
    # t3 drops for one sample 0.5 us after CAL_DONE and is back by the end: the code at the end is still 45
    with pytest.raises(MeasureError, match="t3 changes after CAL_DONE"):
        trim.read_cal(calfolder("cal_toggle.dat"), 1.2)


# ---------------------------------------------------------------- measure(): the figures from the four phases

class FakeTrimBench:
    """The four phases replaced by known answers: the OTA's offset falls by LSB a code from V32 at code 32."""

    V32, LSB = 6.1e-3, 0.5e-3

    def __init__(self, code, polarity=1):
        self.code, self.polarity = code, polarity
        self.notes, self.latch_args = [], None

    def prepare(self):
        pass

    def vos(self, c):
        return self.V32 - (c - 32) * self.LSB

    def phase_cal(self):
        return self.code, 27.5e-6

    def phase_offsets(self, codes):
        return {c: {"vos": self.vos(c), "gain": 80.0 + c, "dio": 1.3 + 0.001 * c} for c in codes}

    def phase_latch(self, code, vcm):
        self.latch_args = (code, vcm)
        return 4e-3, 2e-3, self.polarity

    temp = 27.0

    def phase_run(self, code, temps):
        self.run_temps = list(temps)
        known = {27.0: {"err": 3.0, "od0": 250.0, "od10": -240.0, "cl": 1.5},
                 125.0: {"err": 7.5, "od0": 0.0, "od10": 0.0, "cl": 0.0}}
        return [dict(known[t], temp=t) for t in temps]

    def draws(self, name):
        return {"xldo.xm1": (("delvto", "1e-3"),)}


@pytest.mark.parametrize("code, lsb_pair", [(45, (45, 46)), (63, (62, 63)), (0, (0, 1))])
def test_measure_figures_from_known_phases(code, lsb_pair):
    bench = FakeTrimBench(code)
    got = trim.measure(bench)
    vos = bench.vos(code)
    gain = 80.0 + code
    assert got["code"] == code and got["railed"] == int(code in (0, 63))
    assert got["lsb_mv"] == pytest.approx(+0.5, abs=1e-9)            # vos(c) - vos(c + 1): positive
    assert got["offset_untrimmed_mv"] == pytest.approx(6.1, abs=1e-9)
    assert got["offset_found_mv"] == pytest.approx(vos * 1e3, abs=1e-9)
    assert got["offset_trimmed_mv"] == pytest.approx((abs(vos) + (4e-3 + 1e-3) / gain) * 1e3, abs=1e-9)
    assert got["ota_gain"] == pytest.approx(gain)
    assert got["latch_offset_mv"] == pytest.approx(4.0) and got["latch_step_mv"] == pytest.approx(2.0)
    assert bench.latch_args == (code, pytest.approx(1.3 + 0.001 * code))   # the latch at the found code's dio
    assert got["vout_err_mv"] == 3.0 and bench.run_temps == [27.0]
    assert "vout_heldcode_err_mv" not in got
    assert got["out_dio_0ma_mv"] == 250.0 and got["out_dio_10ma_mv"] == -240.0 and got["cl_offset_mv"] == 1.5
    assert got["cal_done_us"] == pytest.approx(27.5)
    assert lsb_pair == trim.lsb_pair(code)


def test_measure_heldcode_runs_only_the_other_end():
    bench = FakeTrimBench(40)
    bench.latch_args = "not run"
    got = trim.measure(bench, heldcode=True)
    assert bench.run_temps == [125.0] and bench.latch_args == "not run"
    assert got["vout_heldcode_err_mv"] == 7.5 and got["heldcode_temp_c"] == 125.0 and got["code"] == 40
    assert "offset_trimmed_mv" not in got and "vout_err_mv" not in got


@pytest.mark.parametrize("env, want", [({}, False), ({"SIGNOFF_HELDCODE": "0"}, False),
                                       ({"SIGNOFF_HELDCODE": "1"}, True), ({"SIGNOFF_HELDCODE": "1.0"}, True)])
def test_heldcode_mode(env, want):
    assert trim.heldcode_mode(env) is want


@pytest.mark.parametrize("value", ["2", "yes", "", "0.5"])
def test_heldcode_mode_refuses(value):
    with pytest.raises(MeasureError):
        trim.heldcode_mode({"SIGNOFF_HELDCODE": value})


def test_measure_refuses_an_inverted_latch():
    with pytest.raises(MeasureError, match="polarity"):
        trim.measure(FakeTrimBench(45, polarity=-1))


# ---------------------------------------------------------------- retry of a stop at the bias's HBT

STALL = ("doAnalyses: TRAN:  Timestep too small; time = 3.07729e-05, timestep = 6.25e-20: trouble with "
         "xldo.xcore.xbias_xq1:npn13g2_nx_vbic-instance q.xldo.xcore.xbias_xq1.qnpn13g2")


class RetryBench(trim.Bench):
    """Bench.run_tran over a stand-in run(): fails with the given messages in turn, then passes."""
    def __init__(self, failures):
        self.failures, self.calls, self.notes = list(failures), [], []

    def run(self, name, template, fields, pauses=False):
        self.calls.append((fields["options"], fields["tmax"]))
        if self.failures:
            raise trim.MeasureError(f"{name}.sp: the simulation failed: {self.failures.pop(0)}")
        return "log"


@pytest.mark.parametrize("template", ["cal", "latch"])
def test_hbt_stall_retried_down_the_ladder(template):
    bench = RetryBench([STALL, STALL])
    assert bench.run_tran(template, template, {}) == "log"
    assert bench.calls == list(trim.LADDER[template][:3])
    assert len(bench.notes) == 2 and "stopped at the bias's HBT" in bench.notes[0]


def test_ladders_only_tighten():
    """Within one integration method each step keeps or lowers the ceiling and keeps or tightens reltol; the
    trapezoidal steps come last, at reltol 1e-4; the latch never runs at 1e-3."""
    def reltol(options):
        return float(re.search(r"reltol=(\S+)", options).group(1))
    for ladder in trim.LADDER.values():
        methods = [re.search(r"method=(\w+)", o).group(1) for o, _ in ladder]
        assert methods == sorted(methods, key=lambda m: m == "trap")          # gear first, then trap
        for (o1, t1), (o2, t2), m1, m2 in zip(ladder, ladder[1:], methods, methods[1:]):
            if m1 == m2:
                assert reltol(o2) < reltol(o1) or (reltol(o2) == reltol(o1) and float(t2[:-1]) < float(t1[:-1]))
        assert all(reltol(o) == 1e-4 for (o, _), m in zip(ladder, methods) if m == "trap")
    assert all(reltol(o) == 1e-4 for o, _ in trim.LADDER["latch"])
    assert reltol(trim.LADDER["cal"][-1][0]) == 1e-4


def test_hbt_stall_on_every_ceiling_fails():
    bench = RetryBench([STALL] * len(trim.LADDER["cal"]))
    with pytest.raises(trim.MeasureError, match="xbias_xq1"):
        bench.run_tran("cal", "cal", {})
    assert bench.calls == list(trim.LADDER["cal"])


@pytest.mark.parametrize("message", [
    "doAnalyses: TRAN:  Timestep too small; time = 3e-06, timestep = 1e-20: trouble with node xldo.out",
    "Error: time reversal (1.9e-05->1.8e-05) in Icarus Shim VPI!",
    "doAnalyses: Too many iterations without convergence"])
def test_other_stops_are_not_retried(message):
    bench = RetryBench([message])
    with pytest.raises(trim.MeasureError):
        bench.run_tran("cal", "cal", {})
    assert bench.calls == [trim.LADDER["cal"][0]]


# ---------------------------------------------------------------- processor time of each deck, DC decks' options

def test_each_deck_notes_its_processor_time(tmp_path, monkeypatch):
    """Bench.run notes the wall and the processor time of the ngspice child (here a child that only computes)."""
    import subprocess
    import sys

    def busy_ngspice(deck, log, pdk_root, timeout):
        subprocess.run([sys.executable, "-c", "sum(i * i for i in range(4_000_000))"], check=True)
        log.write_text("fine\n")
        return 0, 0.5, "fine\n"
    monkeypatch.setattr(trim, "run_ngspice", busy_ngspice)
    bench = trim.Bench(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 27.0, 1.2, tmp_path)
    bench.run("offs", "offs", {"sweeps": "op"})
    (note,) = bench.notes
    m = re.fullmatch(r"note: offs: 0\.5 s, (\d+\.\d) s of processor time", note)
    assert m and float(m.group(1)) >= 0.1, note
    # a run that stops (then retried down the ladder) still has its time noted
    monkeypatch.setattr(trim, "run_ngspice", lambda deck, log, pdk_root, timeout: (1, 0.5, STALL))
    with pytest.raises(MeasureError, match="xbias_xq1"):
        bench.run("cal", "cal", {"half": "0.6", "tstop": "1u", "tramp": "1u", "options": "", "tmax": "1n"})
    assert re.fullmatch(r"note: cal: 0\.5 s, \d+\.\d s of processor time, failed", bench.notes[-1])


def test_dc_decks_rotate_two_state_vectors():
    """offs.sp and run.sp (DC only) set maxord=1: each sweep then restarts one point from scratch, not two."""
    for name in ("offs", "run"):
        options = [l for l in (ROOT / f"benches/trim/{name}.sp").read_text().splitlines() if l.startswith(".option")]
        assert len(options) == 1 and "maxord=1" in options[0].split(), name
    for name in ("cal", "latch"):        # transient decks integrate: their order stays ngspice's
        assert "maxord" not in (ROOT / f"benches/trim/{name}.sp").read_text(), name


def test_a_dc_point_that_fell_back_to_a_transient_op_fails(tmp_path, monkeypatch):
    """A DC deck whose log shows a transient op is no operating point: MeasureError; a transient deck only notes it."""
    text = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"

    def fallback_ngspice(deck, log, pdk_root, timeout):
        log.write_text(text)
        return 0, 0.5, text
    monkeypatch.setattr(trim, "run_ngspice", fallback_ngspice)
    bench = trim.Bench(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 27.0, 1.2, tmp_path)
    with pytest.raises(MeasureError, match="transient op"):
        bench.run("run", "run", {"ties": "", "analyses": "op"}, dc=True)
    assert bench.notes[-1].endswith(", failed")
    bench.run("cal", "cal", {"half": "0.6", "tstop": "1u", "tramp": "1u", "options": "", "tmax": "1n"})
    assert "fell back to a transient op" in bench.notes[-2]


def test_dc_decks_give_newton_300_direct_iterations():
    for name in ("offs", "run"):
        options = [l for l in (ROOT / f"benches/trim/{name}.sp").read_text().splitlines() if l.startswith(".option")]
        assert "itl1=300" in options[0].split(), name
