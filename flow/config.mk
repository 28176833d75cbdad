export CRAIL_FLOW := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = crail_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CRAIL_FLOW)/../rtl/crail_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CRAIL_FLOW)/constraint.sdc

# the flow unsets SDC_FILE before clock tree synthesis
export CRAIL_SDC = $(CRAIL_FLOW)/constraint.sdc

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(CRAIL_FLOW)/make_tracks.tcl

# clock tree
# liberty's fanout limit of 8 binds the clock buffers too, and with buffers
# every 100 um the root of this small block drove 16
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CRAIL_FLOW)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(CRAIL_FLOW)/fastroute.tcl
# decap cells carry metal that detailed routing has not seen
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
