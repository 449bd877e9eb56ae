# Test logic on sky130hd

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = test_ctrl
export DESIGN_NICKNAME = test_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/test_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/test_ctrl.sdc

# Repair at the slow and the fast corner
# The slow corner is taken cold, because at 1.60 V the cells are slower at -40 C than at 100 C.
# The setup margin covers the 5% derate of the final timing, which the flow itself does not apply.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.4
export HOLD_SLACK_MARGIN = 0.15

# Place at low utilisation
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# Run on one thread so that every run routes alike
export NUM_CORES = 1
