FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = march_c
export DESIGN_NICKNAME = march_c
export PLATFORM = sky130hd

export VERILOG_FILES ?= $(FLOW_DIR)/../rtl/march_c.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 6000

# corners at the specification's supply ends
# At 1.60 V the kit's -40 C library is slower than its 100 C one, so it stands for the cold end of the range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
