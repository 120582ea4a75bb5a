# Torrix logic, stock ORFS flow on ihp-sg13g2

# Locate the project from this file when the bench does not pass it
ifndef TORRIX_ROOT
  TORRIX_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
endif
export TORRIX_ROOT

export DESIGN_NAME = torrix_logic
export PLATFORM    = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(TORRIX_ROOT)/rtl/torrix_hold.sv \
                       $(TORRIX_ROOT)/rtl/torrix_shiftxor.sv \
                       $(TORRIX_ROOT)/rtl/torrix_logic.sv
export SDC_FILE    = $(TORRIX_ROOT)/flow/constraint.sdc

# SDC_FILE is unset by the clock tree step, so the hook reads it under this name
export TORRIX_SDC  = $(SDC_FILE)

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Repair both corners at once
export CORNERS = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair timing after the tree with the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TORRIX_ROOT)/flow/post_cts.tcl

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Tracks on the cell grid and a lighter layer adjustment, for a faster route
export MAKE_TRACKS  = $(TORRIX_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(TORRIX_ROOT)/flow/fastroute.tcl

# Write corner slack, antennas and unrouted nets after extraction
export POST_FINAL_REPORT_TCL = $(TORRIX_ROOT)/flow/final_checks.tcl
