export FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES ?= $(FLOW_DIR)/../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sequencer.sdc

# both corners in every repair, so hold is fixed where it is tightest
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.55

# fanout limit of 8 in the library binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 40

# the platform's tracks miss the cell grid (0.48 x 0.42)
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fillers without decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
