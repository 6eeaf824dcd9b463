# spurt_ctrl on the stock flow

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = spurt_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/spurt_ctrl.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Read SystemVerilog through slang
export SYNTH_HDL_FRONTEND = slang

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# Repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2

# Keep the clock tree within the fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Filler cells only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
