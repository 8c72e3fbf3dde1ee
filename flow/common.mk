FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ELAM_ROOT := $(abspath $(FLOW_DIR)/..)

export PLATFORM = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(ELAM_ROOT)/rtl/,$(shell cat $(ELAM_ROOT)/rtl/sources.f))
export SDC_FILE = $(FLOW_DIR)/$(DESIGN_NAME)/constraint.sdc

# synthesis aims at the 4 ns word clocks, not the register clock
export ABC_CLOCK_PERIOD_IN_PS = 4000

# repair at both Liberty corners, 1.08 V 125 C and 1.32 V -40 C
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# the Liberty fanout limit of 8 binds the clock tree's leaves and root too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fillers only, placed after detailed routing; decaps would need the antenna repair's room
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the stock final report gives the worst slack over both corners only
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
