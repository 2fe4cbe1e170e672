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

run_tb tb_ldo_cal
run_tb tb_reset

bash benches/logic_figures.sh "$out"
