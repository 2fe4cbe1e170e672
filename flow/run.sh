#!/usr/bin/env bash
# Runs the stock OpenROAD flow (ORFS, ihp-sg13g2) on ldo_cal to the routed and filled design,
# then times the final layout at the slow and fast corners with the 5% derate, and prints:
#   route_violations = N   detailed-route DRC count (router's report, checked against its log)
#   setup_slack_ns = X     worst setup (and recovery) slack over slow and fast
#   hold_slack_ns = Y      worst hold (and removal) slack over slow and fast
# and a few more figures. Exits non-zero when the flow fails, a report is missing or a
# number can't be parsed; it never prints a figure it did not read.
# Usage, from anywhere: bash flow/run.sh   (signoff runs it as the bench "flow")
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$ROOT"
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
CONFIG=$ROOT/flow/config.mk
WORK=$ROOT/build/flow

die() { echo "flow/run.sh: $*" >&2; exit 1; }

# Yosys's abc can hang under a long TMPDIR with no terminal: use a short one of our own.
TMPDIR=$(mktemp -d /tmp/ldoflow.XXXXXX)
export TMPDIR
trap 'rm -rf "$TMPDIR"' EXIT

orfs() { make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$CONFIG" "$@"; }

# Paths and libraries as the flow sees them (one source of truth: flow/config.mk).
declare -A V
while IFS= read -r line; do
  key=${line%%:*}
  V[$key]=${line#*: }
done < <(orfs print-RESULTS_DIR print-REPORTS_DIR print-LOG_DIR print-SLOW_LIB_FILES \
              print-FAST_LIB_FILES print-RCX_RULES print-LDO_SDC_FILE print-NUM_CORES)
for key in RESULTS_DIR REPORTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES RCX_RULES LDO_SDC_FILE NUM_CORES; do
  [[ -n ${V[$key]:-} ]] || die "flow variable $key is empty"
done
case ${V[RESULTS_DIR]} in "$WORK"/*) ;; *) die "RESULTS_DIR ${V[RESULTS_DIR]} is not under $WORK" ;; esac

# Start from nothing: stale results must not stand in for this run's.
rm -rf "$WORK"
mkdir -p "$WORK"

start=$(date +%s)
if ! orfs finish > "$WORK/flow.log" 2>&1; then
  tail -n 40 "$WORK/flow.log" >&2
  die "the flow failed (log: build/flow/flow.log)"
fi
flow_s=$(( $(date +%s) - start ))

odb=${V[RESULTS_DIR]}/6_final.odb
drc_rpt=${V[REPORTS_DIR]}/5_route_drc.rpt
route_log=${V[LOG_DIR]}/5_2_route.log
for f in "$odb" "$drc_rpt" "$route_log"; do
  [[ -f $f ]] || die "missing $f"
done

# Routing violations (checked before the timing run).
route_line=$(bash "$ROOT/flow/figures.sh" route "$route_log" "$drc_rpt")

# Timing of the final layout at both corners (flow/report.tcl).
timing_log=$WORK/timing.log
if ! RESULTS_DIR=${V[RESULTS_DIR]} REPORTS_DIR=${V[REPORTS_DIR]} \
     SLOW_LIB_FILES=${V[SLOW_LIB_FILES]} FAST_LIB_FILES=${V[FAST_LIB_FILES]} \
     RCX_RULES=${V[RCX_RULES]} LDO_SDC_FILE=${V[LDO_SDC_FILE]} \
     openroad -threads "${V[NUM_CORES]}" -no_init -no_splash -exit "$ROOT/flow/report.tcl" \
     > "$timing_log" 2>&1; then
  tail -n 40 "$timing_log" >&2
  die "timing report failed (log: build/flow/timing.log)"
fi
timing_lines=$(bash "$ROOT/flow/figures.sh" timing "$timing_log")

printf '%s\n' "$route_line" "$timing_lines" "flow_seconds = $flow_s"
