export DESIGN_NAME = shira_align
export DESIGN_NICKNAME = shira_align
export PLATFORM = ihp-sg13g2

SHIRA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(SHIRA_FLOW)/../rtl/shira_align.sv
export SDC_FILE = $(SHIRA_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# the kit's slow view is at 125 C, beyond the specified 85 C, so it errs slow
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2

# FLOORPLAN
# a core just over 100 um square (snapped to the rows) inside the stock 17.5 um ring margin
export DIE_AREA = 0 0 145 145
export CORE_AREA = 20 20 125 125
export PLACE_DENSITY = 0.40

# CLOCK TREE
# the Liberty's fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# the platform's tracks miss the cells' grid (0.48 x 0.42), which makes routing slow
export MAKE_TRACKS = $(SHIRA_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SHIRA_FLOW)/fastroute.tcl

# per-corner slack and unrouted nets for benches/flow.py
export POST_FINAL_REPORT_TCL = $(SHIRA_FLOW)/figures.tcl
