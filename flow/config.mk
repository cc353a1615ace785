export DESIGN_NAME = macdor_seq
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(dir $(DESIGN_CONFIG))
export VERILOG_FILES      = $(FLOW_DIR)../rtl/macdor_seq.sv
export SDC_FILE           = $(FLOW_DIR)macdor_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 4
export PDN_TCL          = $(FLOW_DIR)pdn.tcl
export PLACE_DENSITY    = 0.60

# CORNERS
# Repair against both Liberty corners, because the flow otherwise repairs one only
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid, so these follow the site width and the row pitch
export MAKE_TRACKS   = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# Decap cells break M1.b in the kit's deck, so only plain fill is placed
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
