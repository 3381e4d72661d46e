# Stock OpenROAD flow on the two-channel calibration logic, read by $(FLOW_HOME)/Makefile

export DESIGN_NAME = autotrim_dual_cal
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/autotrim_cal_channel.sv $(DESIGN_DIR)/../rtl/autotrim_dual_cal.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Both library corners
# The flow repairs against whatever corners it is given, so it gets the
# same two that the slack check loads one at a time afterwards.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# About 700 cells in a core about 140 um square at 50%. A core much below 110 um
# leaves the platform's TopMetal2 straps no room (PDN-0185), which held the
# one-channel logic to 45%. The 17.5 um margin holds the ring.
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.7
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl

# Clock tree
# The kit's Liberty limits every pin to a fanout of 8, the tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1
