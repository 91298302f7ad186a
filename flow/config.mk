# dabtag_ctrl through the stock OpenROAD-flow-scripts on sky130hd (flow/run.sh)

FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DESIGN_DIR)/..)

export DESIGN_NAME = dabtag_ctrl
export DESIGN_NICKNAME = dabtag_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/dabtag_ctrl.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc

# Repair sees both corners. The slow one is the cold one: timed by flow/timing.tcl,
# the routed layout of flow/run.sh on the working tree of revision caadb93 had
# 0.40 ns of setup slack at ss_n40C_1v60 and 0.66 ns at ss_100C_1v60.
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# hold repaired with room for the 5% derate of the sign-off timing
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export OR_SEED = 1
