# Lonket sequencer on the stock ORFS flow

export DESIGN_NAME = lonket_sequencer
export DESIGN_NICKNAME = lonket_sequencer
export PLATFORM = ihp-sg13g2

# two threads, to share the machine
export NUM_CORES = 2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# sources
export VERILOG_FILES = $(ROOT_DIR)/rtl/lonket_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/lonket_sequencer.sdc

# ORFS unsets SDC_FILE before the post-tree script runs
export LONKET_SDC = $(FLOW_DIR)/lonket_sequencer.sdc

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 142.08 142.38
export CORE_AREA = 20.16 20.16 121.92 122.22
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# routing and fill
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1

# slack at each corner for the figures
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
