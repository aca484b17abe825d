# Offset calibration on IHP SG13G2

export DESIGN_NAME     = offset_cal
export DESIGN_NICKNAME = offset_cal
export PLATFORM        = ihp-sg13g2

# Locate the sources from this file
FLOW_DIR    := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/offset_cal.sv
export SDC_FILE      = $(FLOW_DIR)/offset_cal.sdc

# Repair at both corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Size the die
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# Build the clock tree within the fanout limit
# The library's fanout limit of 8 binds the clock buffers as well, so
# clusters hold at most 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Route on the cells' grid
# The platform's tracks miss the cell pin grid, which slows detailed
# routing. These pitches match the site (0.48 um) and the pin rows (0.42 um).
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decoupling cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
