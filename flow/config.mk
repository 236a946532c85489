# the ORFS Makefile includes this from build/flow; paths are taken from this file's folder
FLOW_SOURCE := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = husdiv_mc
export PLATFORM = sky130hd
export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/husdiv_mc.sv
export SDC_FILE = $(FLOW_SOURCE)/husdiv_mc.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
# one flip-flop; the core is sized for one VDD and VSS strap pair of the stock grid each way (met4, met5)
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52

# CORNERS
# the stock flow repairs at both; the script's final STA loads them one at a time
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
