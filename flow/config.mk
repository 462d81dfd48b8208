FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = queltra_trim
export DESIGN_NICKNAME = queltra_trim
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/queltra_trim.sv
export SDC_FILE = $(FLOW_DIR)/queltra_trim.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both ends, not at typical alone
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid, which the platform's miss
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# decap cells placed as fill break detailed routing here
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
