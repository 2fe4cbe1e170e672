# Sign-off style timing of the routed ldo_cal: slow and fast corners in one session,
# parasitics extracted from the final layout (OpenRCX with the platform's rules, R and C
# 11% up at the slow corner and 11% down at the fast one), the committed SDC read against
# the built tree (5% derate, port budgets from the mean clock arrival).
# Prints "name = number" figures on lines starting "FIGURE "; flow/run.sh picks them up.
# Inputs (environment): RESULTS_DIR, REPORTS_DIR, SLOW_LIB_FILES, FAST_LIB_FILES, RCX_RULES, LDO_SDC_FILE.

proc figure {name value} { puts "FIGURE $name = $value" }

read_db $::env(RESULTS_DIR)/6_final.odb

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }

# DRC of the final layout (fill cells included), beside the router's own count. Before
# extraction: OpenRCX's wire segments show up as false shorts in check_drc.
set drc_rpt $::env(REPORTS_DIR)/6_final_drc.rpt
file delete -force $drc_rpt
drt::check_drc -output_file $drc_rpt
set drc_count 0
if {[file exists $drc_rpt]} {
  set f [open $drc_rpt]
  foreach line [split [read $f] "\n"] { if {[string match "violation type:*" $line]} { incr drc_count } }
  close $f
  figure final_drc_violations $drc_count
}

# Parasitics: one extraction, scaled to each corner, written and read back. adjust_rc's
# factors count from the extraction (it rescales by new/old factor), checked in the SPEF.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
foreach {corner factor} {slow 1.11 fast 0.89} {
  adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
  set spef($corner) $::env(REPORTS_DIR)/ldo_cal_$corner.spef
  write_spef $spef($corner)
}
foreach corner {slow fast} { read_spef -corner $corner $spef($corner) }

# Constraints as committed, after the tree: clocks propagated, -reference_pin budgets.
set ::clock_tree_built 1
source $::env(LDO_SDC_FILE)

puts "---- check_setup"
check_setup -verbose -unconstrained_endpoints -no_clock -loops -multiple_clock
foreach corner {slow fast} {
  puts "---- $corner: worst setup path"
  report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 3
  puts "---- $corner: worst hold path"
  report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 3
}
puts "---- electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup {}
set hold {}
foreach corner {slow fast} {
  set s [worst_slack -max -corner $corner]
  set h [worst_slack -min -corner $corner]
  figure setup_slack_${corner}_ns [format %.4f $s]
  figure hold_slack_${corner}_ns  [format %.4f $h]
  lappend setup $s
  lappend hold $h
}
figure setup_slack_ns [format %.4f [tcl::mathfunc::min {*}$setup]]
figure hold_slack_ns  [format %.4f [tcl::mathfunc::min {*}$hold]]
figure max_slew_violations        [sta::max_slew_violation_count]
figure max_capacitance_violations [sta::max_capacitance_violation_count]
figure max_fanout_violations      [sta::max_fanout_violation_count]

