FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(ROOT_DIR)/rtl/sequencer.sv
export SDC_FILE = $(FLOW_DIR)/sequencer.sdc

# slow and fast Liberty, each timed in every session
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# the power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.3

# the stock tracks miss the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# bounded by iterations, not by time
export DETAILED_ROUTE_END_ITERATION = 20
export MAX_REPAIR_TIMING_ITER = 20
