"""The benches' own measurement lines (benches/inc/*_meas.sp) and the logic's and flow's figure scripts, on inputs
with known answers (tests/cases/decks, tests/cases/logic, tests/cases/flow)."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"



def figures(text):
    """{name: [numbers]} of every 'name = number' line (echo or meas output); other lines are left out."""
    found = {}
    for line in text.splitlines():
        m = re.match(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", line)
        if m:
            found.setdefault(m.group(1), []).append(float(m.group(2)))
    return found


def run_deck(tmp_path, case, params=None, lines=None):
    """Copy tests/cases/decks/CASE.sp to tmp_path with its .param values (and whole lines) replaced, the bench's
    include made absolute; run ngspice on it there. Returns its figures and its whole output."""
    text = (CASES / "decks" / f"{case}.sp").read_text()
    text = text.replace("../../../benches/inc/", f"{ROOT}/benches/inc/")
    for name, value in (params or {}).items():
        text, n = re.subn(rf"(^\.param .*\b{name}=)\S+", rf"\g<1>{value}", text, flags=re.M)
        assert n == 1, f"{case}.sp has no .param {name}"
    for old, new in (lines or {}).items():
        assert old in text
        text = text.replace(old, new)
    deck = tmp_path / f"{case}.sp"
    deck.write_text(text)
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = proc.stdout + proc.stderr
    assert proc.returncode == 0, output[-2000:]
    return figures(output), output


def the(found, name):
    assert name in found, f"no figure {name}"
    (value,) = found[name]
    return value


# ---------------------------------------------------------------- lsb.sp: codes 31 and 33 at three temperatures

def _lsb(tclsb, t):
    return 0.5 * (1 + tclsb * (t - 27))


@pytest.mark.parametrize("tclsb", [2e-3, -2e-3])        # the smallest step at -40 C, then at 125 C
def test_lsb_deck_known_steps(tmp_path, tclsb):
    found, _ = run_deck(tmp_path, "lsb_case", {"tclsb": tclsb})
    steps = [_lsb(tclsb, t) for t in (-40, 27, 125)]
    lo, hi = min(steps), max(steps)
    assert the(found, "lsb_min_mv") == pytest.approx(lo, abs=1e-4)
    assert the(found, "lsb_max_mv") == pytest.approx(hi, abs=1e-4)
    assert the(found, "lsb_track_pct") == pytest.approx(100 * (hi - lo) / (hi + lo), abs=1e-3)
    # the crossings themselves: inp = 0.6 + offset, the offset falling with the code
    assert found["os31"] == pytest.approx([0.6 + s * 1e-3 for s in steps], abs=1e-7)
    assert found["os33"] == pytest.approx([0.6 - s * 1e-3 for s in steps], abs=1e-7)


def test_lsb_deck_ignores_a_common_offset(tmp_path):
    found, _ = run_deck(tmp_path, "lsb_case", {"shift": "-7m"})
    assert the(found, "lsb_min_mv") == pytest.approx(_lsb(2e-3, -40), abs=1e-4)
    assert the(found, "lsb_max_mv") == pytest.approx(_lsb(2e-3, 125), abs=1e-4)


@pytest.mark.parametrize("params", [{"shift": 0.1}, {"hotshift": 0.1}])   # no crossing at all / none at 125 C
def test_lsb_deck_without_crossing_prints_no_figure(tmp_path, params):
    found, output = run_deck(tmp_path, "lsb_case", params)
    assert not {"lsb_min_mv", "lsb_max_mv", "lsb_track_pct"} & set(found)
    assert "of the 6 crossings found, no figure" in output


# ---------------------------------------------------------------- imax.sp: load where VOUT has fallen 2%

@pytest.mark.parametrize("params", [{"dip": 1}, {"dip": 0}, {"dip": 1, "scale": 1.1}])
def test_imax_deck_first_two_percent_fall(tmp_path, params):
    # the first fall through 98% of the no-load VOUT, not the second (322 mA), at any VOUT
    found, _ = run_deck(tmp_path, "imax_case", params)
    assert the(found, "imax_ma") == pytest.approx(176.0, abs=0.01)
    assert the(found, "iamp") == pytest.approx(0.176, abs=1e-5)


def test_imax_deck_that_never_falls_prints_no_figure(tmp_path):
    found, output = run_deck(tmp_path, "imax_case", {"flat": 1})
    assert "imax_ma" not in found and "iamp" not in found
    assert "no figure" in output


# ---------------------------------------------------------------- uvlo.sp: DC sweeps of VIN up and down, then VREF

UVLO_FIGURES = {"rise_v", "fall_v", "hyst_mv", "vref_th_v"}


@pytest.mark.parametrize("rise, fall, vrth", [(2.431, 2.301, 0.4525), (2.459, 2.379, 0.3525)])
@pytest.mark.parametrize("vdd_aon", [1.2, 1.32])
def test_uvlo_deck_thresholds(tmp_path, rise, fall, vrth, vdd_aon):
    found, _ = run_deck(tmp_path, "uvlo_case", {"vrise": rise, "vfall": fall, "vrth": vrth, "vdd_aon": vdd_aon})
    assert the(found, "rise_v") == pytest.approx(rise, abs=1e-5)
    assert the(found, "fall_v") == pytest.approx(fall, abs=1e-5)
    assert the(found, "hyst_mv") == pytest.approx(1000 * (rise - fall), abs=0.01)
    assert the(found, "vref_th_v") == pytest.approx(vrth, abs=1e-5)
    assert the(found, "vref_off_vok") == pytest.approx(0, abs=1e-9)


def test_uvlo_deck_without_switching_prints_no_threshold(tmp_path):
    # vok held low: no threshold is printed, and each missing one is named
    found, output = run_deck(tmp_path, "uvlo_case", {"vrise": 9, "vfall": 9})
    assert not UVLO_FIGURES & set(found)
    assert "no rise_v" in output and "no fall_v" in output and "no vref_th_v" in output
    assert the(found, "vref_off_vok") == pytest.approx(0, abs=1e-9)


def test_uvlo_deck_good_without_vref(tmp_path):
    # a comparator that ignores VREF: vok is already high at VREF = 0, so no VREF threshold, and the figure says so
    found, output = run_deck(tmp_path, "uvlo_case", {"vrth": -1})
    assert the(found, "rise_v") == pytest.approx(2.431, abs=1e-5)
    assert "vref_th_v" not in found and "no vref_th_v" in output
    assert the(found, "vref_off_vok") == pytest.approx(1.2, abs=1e-9)


def test_uvlo_deck_without_hysteresis(tmp_path):
    # equal thresholds: the sweep down falls where the sweep up rose, hysteresis 0
    found, _ = run_deck(tmp_path, "uvlo_case", {"vrise": 2.401, "vfall": 2.401})
    assert the(found, "rise_v") == pytest.approx(2.401, abs=1e-5)
    assert the(found, "fall_v") == pytest.approx(2.401, abs=1e-5)
    assert the(found, "hyst_mv") == pytest.approx(0, abs=0.01)


def test_uvlo_deck_without_vok_fails(tmp_path):
    # the deck's vok missing: ngspice's sweeps have nothing to measure, no figure at all
    text = (CASES / "decks/uvlo_case.sp").read_text()
    vok = next(l for l in text.splitlines() if l.startswith("bvok "))
    found, _ = run_deck(tmp_path, "uvlo_case", lines={vok: "bvok vokx 0 v = 0", "rvok vok 0 1meg": "rvok vokx 0 1meg"})
    assert not (UVLO_FIGURES | {"vref_off_vok"}) & set(found)


# ---------------------------------------------------------------- benches/logic_figures.sh

def run_script(args):
    proc = subprocess.run(["bash", *map(str, args)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    return proc.returncode, proc.stdout, proc.stderr


@pytest.fixture
def logs(tmp_path):
    for name in ("tb_ldo_cal.log", "tb_reset.log"):
        shutil.copy(CASES / "logic" / name, tmp_path / name)
    return tmp_path


def test_logic_figures_known(logs):
    rc, out, err = run_script(["benches/logic_figures.sh", logs])
    assert rc == 0, err
    assert out.splitlines() == ["sweep_points = 269", "cal_done_min_us = 27.863", "cal_done_max_us = 28.105",
                                "bench_checks = 1532", "bench_failures = 2", "reset_unknowns = 3"]
    assert err.count("FAIL") == 2


@pytest.mark.parametrize("log, old, new", [
    ("tb_ldo_cal.log", "bench_failures = 2\n", ""),                                      # missing
    ("tb_ldo_cal.log", "bench_failures = 2\n", "bench_failures = 2\nbench_failures = 0\n"),  # twice
    ("tb_ldo_cal.log", "bench_failures = 2\n", "bench_failures = 2.5\n"),                 # not an integer
    ("tb_ldo_cal.log", "bench_failures = 2\n", "bench_failures = -2\n"),
    ("tb_ldo_cal.log", "bench_checks = 1532\n", "bench_checks = 0\n"),                    # no checks ran
    ("tb_ldo_cal.log", "bench_checks = 1532\n", ""),
    ("tb_reset.log", "reset_unknowns = 3\n", "reset_unknowns = x\n"),
    ("tb_reset.log", "reset_unknowns = 3\n", ""),
])
def test_logic_figures_garbled_fail(logs, log, old, new):
    path = logs / log
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    rc, out, _ = run_script(["benches/logic_figures.sh", logs])
    assert rc != 0
    assert not re.search(r"^bench_failures|^reset_unknowns", out, re.M)


def test_logic_figures_missing_log_fails(logs):
    (logs / "tb_reset.log").unlink()
    rc, out, _ = run_script(["benches/logic_figures.sh", logs])
    assert rc != 0 and out == ""


# ---------------------------------------------------------------- flow/figures.sh

FLOW = CASES / "flow"
TIMING = {"final_drc_violations": "0", "setup_slack_slow_ns": "412.3051", "hold_slack_slow_ns": "0.3127",
          "setup_slack_fast_ns": "455.8810", "hold_slack_fast_ns": "-0.0412", "setup_slack_ns": "412.3051",
          "hold_slack_ns": "-0.0412", "max_slew_violations": "1", "max_capacitance_violations": "0",
          "max_fanout_violations": "4"}


def test_flow_route_count_is_the_last_iteration():
    rc, out, err = run_script(["flow/figures.sh", "route", FLOW / "5_2_route.log", FLOW / "5_route_drc.rpt"])
    assert rc == 0, err
    assert out == "route_violations = 2\n"


def test_flow_route_count_rising_over_iterations(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = 3.\n"
                   "[INFO DRT-0198] Complete detail routing.\n")
    rpt = tmp_path / "drc.rpt"
    rpt.write_text("violation type: Short\n  srcs: net a\n" * 3)
    rc, out, err = run_script(["flow/figures.sh", "route", log, rpt])
    assert rc == 0, err
    assert out == "route_violations = 3\n"


@pytest.mark.parametrize("edit", ["incomplete", "mismatch", "no_count", "missing"])
def test_flow_route_garbled_fails(tmp_path, edit):
    log, rpt = tmp_path / "route.log", tmp_path / "drc.rpt"
    text = (FLOW / "5_2_route.log").read_text()
    report = (FLOW / "5_route_drc.rpt").read_text()
    if edit == "incomplete":
        text = text.replace("Complete detail routing", "Detail routing stopped")
    if edit == "mismatch":
        report = report.split("violation type: Metal1.b")[0]
    if edit == "no_count":
        text = re.sub(r"Number of violations = \d+", "Number of violations = many", text)
    log.write_text(text)
    if edit != "missing":
        rpt.write_text(report)
    rc, out, _ = run_script(["flow/figures.sh", "route", log, rpt])
    assert rc != 0 and out == ""


def test_flow_timing_figures_known():
    rc, out, err = run_script(["flow/figures.sh", "timing", FLOW / "timing.log"])
    assert rc == 0, err
    got = dict(line.split(" = ") for line in out.splitlines())
    assert got == TIMING


@pytest.mark.parametrize("old, new", [
    ("FIGURE hold_slack_fast_ns = -0.0412\n", ""),
    ("FIGURE hold_slack_ns = -0.0412\n", "FIGURE hold_slack_ns = nan\n"),
    ("FIGURE setup_slack_ns = 412.3051\n", "FIGURE setup_slack_ns = \n"),
    ("---- electrical\n", "---- electrical\n[ERROR STA-0337] port 'clk' not found.\n"),
])
def test_flow_timing_garbled_fails(tmp_path, old, new):
    text = (FLOW / "timing.log").read_text()
    assert old in text
    (tmp_path / "timing.log").write_text(text.replace(old, new))
    rc, _, _ = run_script(["flow/figures.sh", "timing", tmp_path / "timing.log"])
    assert rc != 0


def test_flow_figures_usage_fails():
    assert run_script(["flow/figures.sh"])[0] != 0
    assert run_script(["flow/figures.sh", "timing"])[0] != 0
