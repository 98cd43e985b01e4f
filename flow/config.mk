# Sequencer through the stock OpenROAD flow on ihp-sg13g2

SEQUENCER_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

# source
# Yosys's own reader stops on the always_latch loop (no latch inferred for its index k), so the RTL
# is read by slang.
export VERILOG_FILES = $(SEQUENCER_DIR)/../rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_DIR)/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan and power grid
export CORE_UTILIZATION = 30
export CORE_MARGIN = 6
export PLACE_DENSITY = 0.6
export PDN_TCL = $(SEQUENCER_DIR)/pdn.tcl

# The platform's tracks miss the cells' 0.48 um by 0.42 um grid, and its 5% layer adjustment
# slows the router. Replacing both halved the global and detailed routing time (16 s to 8 s).
export MAKE_TRACKS = $(SEQUENCER_DIR)/tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_DIR)/fastroute.tcl

# Liberty allows a fanout of 8, on the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export POST_CTS_TCL = $(SEQUENCER_DIR)/post_cts.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(SEQUENCER_DIR)/final.tcl
