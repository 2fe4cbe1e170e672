# Make fragment for the calibration logic; included by the top Makefile, paths are
# relative to the project root.
#   make cosim      compiled Icarus image of the d_cosim wrapper, read by ngspice's
#                   d_cosim (simulation="ivlng") in benches/inc/cal_logic.sp
#   make logic_tb   the self-checking Icarus benches (as signoff's logic bench runs them)

RTL_SRC      := rtl/ldo_cal.sv
COSIM_SRC    := rtl/ldo_cal_cosim.sv $(RTL_SRC)
COSIM_VVP    := build/rtl/ldo_cal_cosim.vvp
IVERILOG     ?= iverilog

.PHONY: cosim logic_tb
cosim: $(COSIM_VVP)

$(COSIM_VVP): $(COSIM_SRC)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s ldo_cal_cosim -o $@ $(COSIM_SRC)

logic_tb:
	bash benches/logic.sh
