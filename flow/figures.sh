#!/usr/bin/env bash
# Usage: bash flow/figures.sh route ROUTE_LOG DRC_RPT | timing TIMING_LOG (flow/run.sh calls both).
# Prints only numbers it read; a missing file, a missing or garbled number exits non-zero.
set -euo pipefail

die() { echo "flow/run.sh: $*" >&2; exit 1; }

# Routing violations: the router's final count in its log, and the entries in its DRC report.
route() {  # route_log drc_rpt
  local route_log=$1 drc_rpt=$2 log_count rpt_count
  for f in "$route_log" "$drc_rpt"; do
    [[ -f $f ]] || die "missing $f"
  done
  grep -q 'DRT-0198\] Complete detail routing' "$route_log" || die "detailed routing did not complete"
  log_count=$(grep -E 'DRT-0199\] +Number of violations = [0-9]+' "$route_log" | tail -n 1 |
              sed -E 's/.*Number of violations = ([0-9]+).*/\1/')
  [[ $log_count =~ ^[0-9]+$ ]] || die "no violation count in $route_log"
  rpt_count=$(grep -c '^violation type:' "$drc_rpt" || true)
  [[ $rpt_count =~ ^[0-9]+$ ]] || die "can't count $drc_rpt"
  [[ $log_count -eq $rpt_count ]] || die "router log says $log_count violations, report lists $rpt_count"
  echo "route_violations = $rpt_count"
}

# The timing report's figures (flow/report.tcl prints them as FIGURE name = number).
timing() {  # timing_log
  local timing_log=$1 name v
  [[ -f $timing_log ]] || die "missing $timing_log"
  if grep -q '^\[ERROR' "$timing_log"; then die "errors in $timing_log"; fi
  for name in setup_slack_ns hold_slack_ns setup_slack_slow_ns setup_slack_fast_ns \
              hold_slack_slow_ns hold_slack_fast_ns final_drc_violations \
              max_slew_violations max_capacitance_violations max_fanout_violations; do
    v=$(sed -nE "s/^FIGURE $name = (-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?)\$/\1/p" "$timing_log" | tail -n 1)
    [[ -n $v ]] || die "no number for $name in $timing_log"
    echo "$name = $v"
  done
}

case ${1:-} in
  route) [[ $# -eq 3 ]] || die "usage: figures.sh route ROUTE_LOG DRC_RPT"; route "$2" "$3" ;;
  timing) [[ $# -eq 2 ]] || die "usage: figures.sh timing TIMING_LOG"; timing "$2" ;;
  *) die "usage: figures.sh route ROUTE_LOG DRC_RPT | timing TIMING_LOG" ;;
esac
