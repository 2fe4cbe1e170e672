#!/usr/bin/env bash
# Logic bench (command bench, run by signoff from the project root).
#   bash benches/logic.sh [RTL]   RTL: a copy of ldo_cal.sv to bench in place of rtl/ldo_cal.sv
# Compiles the RTL with the two Icarus benches, runs them, and prints
#   bench_failures = N   (failed checks of tests/logic/tb_ldo_cal.sv)
#   reset_unknowns = N   (output bits x/z after reset, tests/logic/tb_reset.sv)
# Nothing is printed as a figure unless both benches compiled, ran to their end and
# printed their line exactly once: any other outcome exits non-zero.
set -u -o pipefail

die() { echo "logic.sh: $*" >&2; exit 1; }

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null 2>&1 || die "$tool not found"
done
[ -f rtl/ldo_cal.sv ] || die "run from the project root (rtl/ldo_cal.sv not found)"
[ $# -le 1 ] || die "one argument at most: the RTL file"
rtl="${1:-rtl/ldo_cal.sv}"
[ -f "$rtl" ] || die "$rtl not found"

out="${SIGNOFF_DIR:-$(mktemp -d)}"
mkdir -p "$out" || die "cannot make $out"

run_tb() {  # name -> $out/name.log
  local tb="$1"
  iverilog -g2012 -Wall -o "$out/$tb.vvp" "$rtl" "tests/logic/$tb.sv" \
    >"$out/$tb.compile.log" 2>&1 || { cat "$out/$tb.compile.log" >&2; die "$tb: compile failed"; }
  vvp -n "$out/$tb.vvp" >"$out/$tb.log" 2>&1 || { tail -20 "$out/$tb.log" >&2; die "$tb: vvp failed"; }
}

# one figure line "name = integer", found exactly once, or fail
figure() {  # log name
  local lines
  lines=$(grep -E "^$2 = [0-9]+\$" "$1") || die "'$2' not found in $1"
  [ "$(printf '%s\n' "$lines" | wc -l)" -eq 1 ] || die "'$2' printed more than once in $1"
  printf '%s\n' "${lines##* = }"
}

run_tb tb_ldo_cal
run_tb tb_reset

fails=$(figure "$out/tb_ldo_cal.log" bench_failures) || exit 1
checks=$(figure "$out/tb_ldo_cal.log" bench_checks) || exit 1
unknowns=$(figure "$out/tb_reset.log" reset_unknowns) || exit 1
[ "$checks" -gt 0 ] || die "bench ran no checks"

grep -E "^FAIL" "$out/tb_ldo_cal.log" | head -20 >&2
grep -E "^(sweep_points|cal_done_(min|max)_us) = " "$out/tb_ldo_cal.log"
echo "bench_checks = $checks"
echo "bench_failures = $fails"
echo "reset_unknowns = $unknowns"
