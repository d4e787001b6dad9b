# Screen counter on sky130hd

COUNTER_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
COUNTER_ROOT := $(abspath $(COUNTER_FLOW_DIR)/../..)
COUNTER_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = xosc_counter
export DESIGN_NICKNAME = xosc_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(COUNTER_ROOT)/rtl/xosc_counter.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(COUNTER_FLOW_DIR)/constraint.sdc

# Repair at both ends of the supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(COUNTER_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(COUNTER_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.65
export TNS_END_PERCENT = 100
