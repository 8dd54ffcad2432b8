# Controller on sky130hd through the stock ORFS flow (flow/run.sh sets the work folder)
FLOW_SOURCE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = controller
export DESIGN_NICKNAME = controller
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_SOURCE)/../rtl/controller.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_SOURCE)/controller.sdc

# Slow and fast corners, repaired together
LIBERTY_DIR          = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.6
export HOLD_SLACK_MARGIN = 0.2
