# ringstore sequencer through the stock ORFS flow on ihp-sg13g2
SEQUENCER_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RINGSTORE_ROOT := $(abspath $(SEQUENCER_DIR)/../..)

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(RINGSTORE_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# POST_CTS_TCL runs after SDC_FILE has been cleared, so the path travels under its own name
export SEQUENCER_SDC = $(SEQUENCER_DIR)/constraint.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.70
export MAKE_TRACKS = $(SEQUENCER_DIR)/make_tracks.tcl

# Liberty's fanout limit of 8 also binds the clock tree, so leaves are clustered by 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree is done in post_cts.tcl, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_DIR)/post_cts.tcl

# route
export FASTROUTE_TCL = $(SEQUENCER_DIR)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
