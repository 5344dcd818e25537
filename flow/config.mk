# Calibration FSM on sg13g2_stdcell

export DESIGN_NAME = pawgap_cal
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PAWGAP_ROOT)/rtl/pawgap_cal.sv
export SDC_FILE = $(PAWGAP_ROOT)/flow/constraint.sdc

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# Repair both Liberty corners, not only the typical one
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route on the cells' own grid
export MAKE_TRACKS = $(PAWGAP_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PAWGAP_ROOT)/flow/fastroute.tcl

# Fill with filler cells only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
