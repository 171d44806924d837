FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = rx_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rx_seq.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow scrapes the period for ABC from a literal in the SDC, which a Tcl variable defeats
export ABC_CLOCK_PERIOD_IN_PS = 62500

# CORNERS
# Both views are at -40 C: at 1.60 V the cold ss view is the slower one (temperature inversion),
# and at 1.95 V the cold ff view is the faster
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.35
