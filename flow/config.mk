export DESIGN_NAME = rajca_ctrl
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/rajca_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# yosys's own reader rejects a return with a value in a function
export SYNTH_HDL_FRONTEND = slang

# both corners, so that repair sees the slow setup and the fast hold paths
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30

# The platform's tracks miss the cell grid. Tracks on the cell pitches (0.48 um
# across, 0.42 um up) and a layer adjustment of 0.3 keep detailed routing short.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The liberty fanout limit of 8 holds on the clock tree too. On a block this
# small the root would drive all 16 leaf buffers, so the tree is buffered
# every 20 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 20

# Filler goes in after detailed routing, where no check sees it, so the decap
# cells and their metal are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
