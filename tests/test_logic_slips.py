"""The logic bench against deliberate slips in copies of rtl/ldo_cal.sv: each patch in tests/slips/logic/ must
make benches/logic.sh report failures, and the unmodified RTL none."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/ldo_cal.sv"
SLIPS = sorted((ROOT / "tests/slips/logic").glob("*.patch"))

# slips the bench still misses, with the reason: each stays listed here until the bench catches it
MISSES = {}


def bench(rtl, out):
    """benches/logic.sh on an RTL file (None: the product's run) -> {figure: int}; a run that does not finish
    fails."""
    run = subprocess.run(["bash", "benches/logic.sh"] + ([str(rtl)] if rtl else []), cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(out)),
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, f"logic.sh failed: {run.stderr[-2000:]}"
    figures = dict(re.findall(r"^(\w+) = (\d+)$", run.stdout, re.M))
    for name in ("bench_checks", "bench_failures", "reset_unknowns"):
        assert name in figures, f"{name} not printed: {run.stdout}"
    return {k: int(v) for k, v in figures.items()}


def patched_copy(patch, folder):
    assert shutil.which("patch"), "the patch command is needed"
    copy = folder / "ldo_cal.sv"
    shutil.copyfile(RTL, copy)
    run = subprocess.run(["patch", "--quiet", "--batch", "--no-backup-if-mismatch", str(copy), str(patch)],
                         capture_output=True, text=True)
    assert run.returncode == 0, f"{patch.name} does not apply: {run.stdout}{run.stderr}"
    assert copy.read_text() != RTL.read_text(), f"{patch.name} changed nothing"
    return copy


def test_the_slips_are_there():
    names = {p.stem for p in SLIPS}
    assert {"en_ignored_in_run", "prep_one_cycle", "strobe_two_settle", "reset_one_edge"} <= names
    assert set(MISSES) <= names
    for p in SLIPS:
        assert p.read_text().startswith("Deliberate test bug:"), p.name


def test_product_rtl_passes(tmp_path):
    fig = bench(None, tmp_path / "out")
    assert fig["bench_checks"] > 100_000
    assert fig["bench_failures"] == 0
    assert fig["reset_unknowns"] == 0


@pytest.mark.parametrize("patch", [
    pytest.param(p, id=p.stem, marks=[pytest.mark.xfail(strict=True, reason=MISSES[p.stem])] if p.stem in MISSES
                 else []) for p in SLIPS])
def test_bench_catches_slip(patch, tmp_path):
    fig = bench(patched_copy(patch, tmp_path), tmp_path / "out")
    assert fig["bench_failures"] > 0 or fig["reset_unknowns"] > 0, f"{patch.stem} passes the bench: {fig}"


def test_a_patch_that_does_not_apply_fails(tmp_path):
    bad = tmp_path / "bad.patch"
    bad.write_text("Deliberate test bug: context that is not in the RTL.\n\n--- a/rtl/ldo_cal.sv\n"
                   "+++ b/rtl/ldo_cal.sv\n@@ -1,1 +1,1 @@\n-no such line\n+other line\n")
    with pytest.raises(AssertionError, match="does not apply"):
        patched_copy(bad, tmp_path)


def test_a_missing_rtl_fails(tmp_path):
    with pytest.raises(AssertionError, match="not found"):
        bench(tmp_path / "none.sv", tmp_path / "out")
