FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# The power ring takes 16.5 um outside the core. Both corners sit on the
# 0.48 um and 0.42 um track grids.
export DIE_AREA = 0 0 141.12 141.12
export CORE_AREA = 20.16 20.16 120.96 120.96
export PLACE_DENSITY = 0.50

# The stock tracks miss the cells' grid (0.48 um across, 0.42 um up), which
# slows detailed routing, so our own tracks and layer adjustment replace them.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# CLOCK TREE
# Liberty limits every net to a fanout of 8, the clock tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# TIMING REPAIR
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Fillers only, because decap cells in the fill are a known IHP trap with
# the stock flow.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
