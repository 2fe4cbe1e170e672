"""Deliberate slips in the measurements (tests/slips/meas/*.patch), each applied to a copy of the project's measuring
code in a temporary folder; the unit tests named beside it must then fail on the copy."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SLIPS = ROOT / "tests/slips/meas"
COPIED = ["ldomeas", "benches", "flow", "spice", "scripts", "tests", "pyproject.toml"]

# slip -> the unit tests that must catch it
CAUGHT_BY = {
    "trim_worst_min": ["tests/test_trim.py"],
    "trim_lsb_sign": ["tests/test_trim.py"],
    "trim_cal_end_only": ["tests/test_trim.py"],
    "model_kol_sign": ["tests/test_model.py"],
    "model_kline_sign": ["tests/test_model.py"],
    "model_ro_double": ["tests/test_model.py"],
    "model_latch_sigma_half": ["tests/test_model.py"],
    "model_yield_latch_half": ["tests/test_model.py"],
    "deck_lsb_no_half": ["tests/test_meas_scripts.py"],
    "deck_imax_last_fall": ["tests/test_meas_scripts.py"],
    "deck_uvlo_edges_swapped": ["tests/test_meas_scripts.py"],
    "deck_uvlo_vok_full_level": ["tests/test_meas_scripts.py"],
    "deck_uvlo_vref_off_last_point": ["tests/test_meas_scripts.py"],
    "deck_uvlo_down_from_low": ["tests/test_meas_scripts.py"],
    "flow_first_route_count": ["tests/test_meas_scripts.py"],
    "logic_unknowns_from_bench": ["tests/test_meas_scripts.py"],
    "supply_vin_defined_reversed": ["tests/test_supply.py"],
    "supply_gate_from_return": ["tests/test_supply.py"],
    "supply_strobes_whole_run": ["tests/test_supply.py"],
    "supply_dropout_whole_run": ["tests/test_supply.py"],
    "trim_dc_fallback_noted": ["tests/test_trim.py"],
    "times_first_to_second": ["tests/test_bench_times.py"],
    "times_one_run_a_bench": ["tests/test_bench_times.py"],
    "kick_window_half": ["tests/test_ldomeas.py"],
    "kick_strongest": ["tests/test_ldomeas.py"],
    "kick_end_last": ["tests/test_ldomeas.py"],
    "deck_bias_loop_tv_sign": ["tests/test_bias_loop.py"],
    "deck_bias_loop_beta_inverted": ["tests/test_bias_loop.py"],
    "bias_loop_current_wrong_side": ["tests/test_bias_loop.py"],
}
# slips the tests still miss, with the reason (kept as listed misses, not removed)
MISSED = {
}


def copy_project(dest):
    for name in COPIED:
        src = ROOT / name
        if src.is_dir():
            shutil.copytree(src, dest / name, ignore=shutil.ignore_patterns("__pycache__", "slips", "*.pyc"))
        else:
            shutil.copy(src, dest / name)
    return dest


def run_tests(folder, targets):
    proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", *targets],
                          cwd=folder, capture_output=True, text=True, timeout=300)
    return proc.returncode, proc.stdout + proc.stderr


def test_every_slip_is_listed():
    assert {p.stem for p in SLIPS.glob("*.patch")} == set(CAUGHT_BY)
    for path in SLIPS.glob("*.patch"):
        assert path.read_text().startswith("Deliberate test bug: ")


def test_the_copy_without_a_slip_passes(tmp_path):
    targets = sorted({t for ts in CAUGHT_BY.values() for t in ts})
    rc, output = run_tests(copy_project(tmp_path), targets)
    assert rc == 0, output[-3000:]


@pytest.mark.parametrize("slip", [
    pytest.param(name, marks=pytest.mark.xfail(reason=MISSED[name], strict=True)) if name in MISSED else name
    for name in CAUGHT_BY])
def test_slip_is_caught(tmp_path, slip):
    folder = copy_project(tmp_path)
    patch = subprocess.run(["patch", "-p1", "--forward", "--no-backup-if-mismatch", "-i", str(SLIPS / f"{slip}.patch")],
                           cwd=folder, capture_output=True, text=True)
    assert patch.returncode == 0, f"{slip}.patch does not apply: {patch.stdout}{patch.stderr}"
    rc, output = run_tests(folder, CAUGHT_BY[slip])
    assert rc == 1 and " failed" in output, f"{slip}: the tests gave exit {rc}\n{output[-2000:]}"
