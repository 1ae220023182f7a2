# Wake sequencer, stock ORFS flow on ihp-sg13g2
export FLOW_DESIGN_DIR := $(realpath $(dir $(DESIGN_CONFIG)))
export PROJECT_ROOT := $(realpath $(FLOW_DESIGN_DIR)/..)

export DESIGN_NAME = wake_sequencer
export DESIGN_NICKNAME = wake_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/wake_sequencer.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan wide enough for the platform grid's TopMetal1 straps
export DIE_AREA = 0 0 136.32 136.08
export CORE_AREA = 17.76 18.9 118.56 117.18
export PLACE_DENSITY = 0.45

# Align tracks with the cell grid
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# The Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
