# Arbona controller on the stock sky130hd flow

export DESIGN_NAME     = arbona_ctrl
export DESIGN_NICKNAME = arbona_ctrl
export PLATFORM        = sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ARBONA_ROOT := $(abspath $(FLOW_DIR)/..)

# Front end
export VERILOG_FILES      = $(sort $(wildcard $(ARBONA_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)constraint.sdc

# Adders are left to ABC, a choice from when the window's count sum had half a cycle.
# The platform's map gives the same setup slack now (doc/controller.md).
export ADDER_MAP_FILE :=

# Floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
export CORE_MARGIN      = 4

# Timing corners
# The kit has no 125 C or 1.71 V view. ss_100C_1v60 is the slowest view near the hot
# end, and its 0.11 V supply deficit slows the cells more than the missing 25 C would.
# ff_n40C_1v95 matches the cold end and is faster than 1.89 V, so hold is judged harder.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair margins
# The setup margin dates from the half-cycle count sum as well, and 0.2 gives the same slack now.
export SETUP_SLACK_MARGIN = 0.5
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# Timing repair after the tree
# The stock step repairs against the SDC as written before the tree. We source our own
# SDC again once the tree is built, so port budgets count from the clock's real arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export ARBONA_SDC_FILE        = $(FLOW_DIR)constraint.sdc
export POST_CTS_TCL           = $(FLOW_DIR)post_cts.tcl

# Per-corner slack of the routed design
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)final_corners.tcl
