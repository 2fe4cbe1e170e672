"""scripts/bench_times.py on a made-up run tree with known file times; a missing folder or an empty run fails."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import bench_times  # noqa: E402


def make_run(folder, times):
    folder.mkdir(parents=True)
    for k, t in enumerate(times):
        path = folder / f"f{k}"
        path.write_text("x")
        os.utime(path, (t, t))


def test_each_bench_sums_its_runs(tmp_path):
    make_run(tmp_path / "spec/trim/tt_sample_1", [1000.0, 1100.0, 1030.0])   # 100 s
    make_run(tmp_path / "spec/trim/tt_sample_2", [2000.0, 2050.0])           # 50 s
    make_run(tmp_path / "spec/loop/tt", [500.0, 512.0])                      # 12 s
    rows = dict((name, (n, s)) for name, n, s in bench_times.bench_times(tmp_path))
    assert rows["trim"] == (2, pytest.approx(150.0))
    assert rows["loop"] == (1, pytest.approx(12.0))


def test_missing_folder_or_empty_run_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench_times.bench_times(tmp_path)
    (tmp_path / "spec/trim/tt").mkdir(parents=True)
    with pytest.raises(SystemExit):
        bench_times.bench_times(tmp_path)


def test_the_table_prints_minutes(tmp_path):
    make_run(tmp_path / "spec/startup/tt", [0.0, 120.0])
    out = subprocess.run([sys.executable, str(ROOT / "scripts/bench_times.py"), str(tmp_path)], capture_output=True,
                         text=True, check=True).stdout
    assert "| startup | 1 | 2.0 |" in out and "2.0 min in all" in out
