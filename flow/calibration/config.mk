# Calibration controller on ihp-sg13g2

CALIBRATION_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = calibration
export PLATFORM = ihp-sg13g2

# Read the RTL in place with slang
export VERILOG_FILES = $(abspath $(CALIBRATION_DIR)/../../rtl/calibration.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CALIBRATION_DIR)/constraint.sdc

# Map for area
# The 15 ns period leaves the logic slack to spare, and the speed script nearly doubles the cell count.
export ABC_AREA = 1

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(CALIBRATION_DIR)/make_tracks.tcl

# Clock tree
# The Liberty fanout limit of 8 binds the tree too, so leaves take at most 8 sinks. Buffers every
# 50 um split the top of the tree, which the root drove alone (fanout 16) at 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Repair after the tree in a hook of our own
# SDC_FILE is erased before the clock tree stage, so the hook finds the constraints in CALIBRATION_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CALIBRATION_DIR)/post_cts.tcl
export CALIBRATION_SDC = $(SDC_FILE)

# Route
export FASTROUTE_TCL = $(CALIBRATION_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
