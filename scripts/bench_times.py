"""Each bench's time in a signoff run, from its run folders: for every folder spec/BENCH/RUN, the time from its
first file (the deck or command line signoff writes) to its last (the post's or command's log). Each run is one
ngspice thread on its own core, so a run's wall time stands for its processor time; the sum over a bench's runs is
that bench's share of the run's processor time. Usage: python3 scripts/bench_times.py build/signoff/NAME [...]"""

import sys
from pathlib import Path


def run_seconds(folder):
    """Seconds from the first to the last modification among the files of one run folder (0 for a lone file)."""
    times = [p.stat().st_mtime for p in folder.rglob("*") if p.is_file() and not p.is_symlink()]
    if not times:
        raise SystemExit(f"{folder}: no files")
    return max(times) - min(times)


def bench_times(build):
    spec = Path(build) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec}: no such folder (give a configuration's folder of a signoff run)")
    rows = []
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        runs = [p for p in bench.iterdir() if p.is_dir()]
        rows.append((bench.name, len(runs), sum(run_seconds(r) for r in runs)))
    return rows


def main(argv):
    if not argv:
        raise SystemExit(__doc__)
    for build in argv:
        rows = bench_times(build)
        total = sum(s for _, _, s in rows)
        print(f"{build}: {len(rows)} benches, {total / 60:.1f} min in all")
        print("| bench | runs | minutes |")
        print("|---|---|---|")
        for name, n, seconds in sorted(rows, key=lambda r: -r[2]):
            print(f"| {name} | {n} | {seconds / 60:.1f} |")


if __name__ == "__main__":
    main(sys.argv[1:])
