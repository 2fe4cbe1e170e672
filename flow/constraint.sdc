# ldo_cal timing constraints (2 MHz clock from the always-on oscillator).
# Port budgets count from the mean clock arrival at the registers ('signoff help timing'):
# before the tree that is '-clock clk', after it (::clock_tree_built = 1) a -reference_pin.
current_design ldo_cal

set clk_period 500.0
set io_pct 0.2

create_clock -name clk -period $clk_period [get_ports clk]
# Oscillator jitter and skew left over: small against 500 ns.
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Liberty's fanout limit of 8 (IHP), for data and clock nets alike.
set_max_fanout 8 [current_design]

# 5% on-chip variation, early and late, on cells and nets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The inputs come from the analog blocks' level shifters and the comparator latch, sized
# like a 4x buffer; each output drives one level shifter or DAC switch gate and its wire.
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_load 0.010 $outputs

# Ports: 20% of the period each way at most; no least delay (0), so hold is checked
# from the port itself. en and vok are asynchronous and go through two-flop
# synchronisers; rst_n asserts asynchronously; cmp is stable through the strobe cycle.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max [expr {$clk_period * $io_pct}] $inputs
set_input_delay  {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {$clk_period * $io_pct}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs
