# ORFS configuration of ldo_cal (power-up calibration logic of ductrim-ldo) on stock ihp-sg13g2.
# Run from the project root through flow/run.sh (make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk).
# Every path is made absolute from this file's folder, so the flow can run from anywhere.

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJ_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = ldo_cal
export DESIGN_NICKNAME = ldo_cal
export PLATFORM        = ihp-sg13g2

# Build output stays under build/flow (logs, objects, reports, results).
export WORK_HOME = $(PROJ_DIR)/build/flow

export VERILOG_FILES = $(PROJ_DIR)/rtl/ldo_cal.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
# SDC_FILE is unset when POST_CTS_TCL runs: the same file under a name of our own.
export LDO_SDC_FILE  = $(FLOW_DIR)/constraint.sdc

# The RTL is SystemVerilog (typedef enum, always_ff): read it with slang, which is built into yosys.
export SYNTH_HDL_FRONTEND = slang

# Timing corners: the kit's own Liberty, slow (1.08 V, 125 C) and fast (1.32 V, -40 C); repair sees both.
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# ~30 flip-flops and ~150 cells: a 100 um core (the power ring needs about that), 20 um inside the die.
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.60

# Fill cells alone: decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export USE_FILL   = 1

# Tracks on the cells' grid (0.48 um across, 0.42 um up on Metal1-5) and a lighter
# layer adjustment: routing takes a third of the time.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too: leaf clusters of 8 at most,
# and root buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets follow the tree: skip the stock post-CTS repair and do it in POST_CTS_TCL,
# after the SDC is read again against the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Some hold margin at the fast corner so that the routed design keeps hold >= 0.
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# Fixed seed: the flow is repeatable.
export OR_SEED = 1

# Cores: what nproc gives, at most 4 (the machine is shared).
export NUM_CORES := $(shell n=$$(nproc 2>/dev/null || echo 1); [ $$n -gt 4 ] && n=4; echo $$n)
