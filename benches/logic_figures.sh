#!/usr/bin/env bash
# Usage: bash benches/logic_figures.sh DIR, with DIR holding tb_ldo_cal.log and tb_reset.log (benches/logic.sh).
# A figure is printed only if every one was found exactly once; anything else exits non-zero.
set -u -o pipefail

die() { echo "logic.sh: $*" >&2; exit 1; }

[ $# -eq 1 ] || die "usage: logic_figures.sh DIR"
out="$1"
for log in tb_ldo_cal tb_reset; do
  [ -f "$out/$log.log" ] || die "no $out/$log.log"
done

# one figure line "name = integer", found exactly once, or fail
figure() {  # log name
  local lines
  lines=$(grep -E "^$2 = [0-9]+\$" "$1") || die "'$2' not found in $1"
  [ "$(printf '%s\n' "$lines" | wc -l)" -eq 1 ] || die "'$2' printed more than once in $1"
  printf '%s\n' "${lines##* = }"
}

fails=$(figure "$out/tb_ldo_cal.log" bench_failures) || exit 1
checks=$(figure "$out/tb_ldo_cal.log" bench_checks) || exit 1
unknowns=$(figure "$out/tb_reset.log" reset_unknowns) || exit 1
[ "$checks" -gt 0 ] || die "bench ran no checks"

grep -E "^FAIL" "$out/tb_ldo_cal.log" | head -20 >&2
grep -E "^(sweep_points|cal_done_(min|max)_us) = " "$out/tb_ldo_cal.log"
echo "bench_checks = $checks"
echo "bench_failures = $fails"
echo "reset_unknowns = $unknowns"
