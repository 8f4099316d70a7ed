# ORFS configuration of thrim_ctl, run by flow/run.py, which sets THRIM_ROOT and WORK_HOME
export DESIGN_NAME = thrim_ctl
export DESIGN_NICKNAME = thrim_ctl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(THRIM_ROOT)/rtl/thrim_ctl.sv
export SDC_FILE = $(THRIM_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at both library corners, each with its own Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY = 0.70

# The Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' own grid, and a lighter layer adjustment, which speed up routing
export MAKE_TRACKS = $(THRIM_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(THRIM_ROOT)/flow/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
