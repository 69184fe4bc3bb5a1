# Scan chain flow configuration
scan_flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
scan_root := $(abspath $(scan_flow_dir)/../..)

export DESIGN_NAME = scan_chain
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(scan_root)/rtl/scan_chain.sv
export SDC_FILE      = $(scan_flow_dir)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# Clock tree
# The Liberty fanout limit of 8 binds the tree as well, so leaves are kept to
# clusters of 8 with buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing tracks
# The platform's tracks miss the cell grid, so they are laid on the cells' own
# pitches of 0.48 um in x and 0.42 um in y.
export MAKE_TRACKS = $(scan_flow_dir)/make_tracks.tcl
export FASTROUTE_TCL = $(scan_flow_dir)/fastroute.tcl

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
