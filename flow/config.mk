# dll_logic on the stock ihp-sg13g2 flow, driven by flow/run.sh
export DESIGN_NAME     = dll_logic
export DESIGN_NICKNAME = dll_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PROJECT)/rtl/sync2.sv $(PROJECT)/rtl/dll_logic.sv
export SDC_FILE      = $(PROJECT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# The stock flow repairs one corner unless it is given both.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# clock tree
# Liberty's fanout limit of 8 binds the tree too, so leaves get clusters of 8 at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# routing
# The platform's tracks miss the cell grid. Tracks on the cells' own pitch and a milder layer
# adjustment route this block in about a third of the time.
export MAKE_TRACKS   = $(PROJECT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl

# fill
# Decap cells are left out. Placed before detailed routing, fill is clean.
export USE_FILL   = 1
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
