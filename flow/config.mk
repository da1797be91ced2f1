# The trim controller on sky130hd, read by the stock flow in $(FLOW_HOME) through flow/run.sh
KORUND_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(KORUND_ROOT)/rtl/trim_ctrl.sv
export SDC_FILE = $(KORUND_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast library corners
# The supply is 1.71 to 1.89 V over -40 to 105 C, so the slow view (1.60 V, 100 C) and the fast one
# (1.95 V, -40 C) lie outside the macro's range on both sides.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Per-corner timing after extraction
export POST_FINAL_REPORT_TCL = $(KORUND_ROOT)/flow/corner_reports.tcl
