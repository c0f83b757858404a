# Sequencer on sg13g2_stdcell, for the stock flow of $(FLOW_HOME)
SEQUENCER_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(SEQUENCER_DIR)))

export DESIGN_NAME = sequencer
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQUENCER_DIR)/sequencer.sdc

# The stock flow drops SDC_FILE after synthesis, and the tree's hook needs it.
export SEQUENCER_SDC = $(SDC_FILE)

# timing at both corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 20 20 80 80
export PLACE_DENSITY = 0.55

# Tracks on the cells' 0.48 by 0.42 grid, with a global routing layer
# adjustment of 0.3. The platform's own tracks miss that grid, which slows
# detailed routing.
export MAKE_TRACKS   = $(SEQUENCER_DIR)/tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired after the tree from the reloaded SDC, whose port delays
# then follow the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_DIR)/post_cts.tcl

# The fill is placed after detailed routing, so it holds no decap cells,
# whose metal would meet the wires unchecked.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
