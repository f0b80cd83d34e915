# folders
TRIM_DIR     := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))
TRIM_ROOT    := $(realpath $(TRIM_DIR)/../..)
TRIM_TCL_DIR ?= $(WORK_HOME)/tcl

export DESIGN_NAME     = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(TRIM_ROOT)/rtl/trim_search.sv
export SDC_FILE      = $(TRIM_DIR)/constraint.sdc

# the slang frontend is used because yosys' own reader writes the signed port as
# 'input signed [15:0] reading;' into 1_2_yosys.v, which OpenROAD's Verilog reader refuses (STA-0171).
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is unset by the time of the POST_CTS hook, so the hook reads the SDC through this name.
export TRIM_SDC_FILE = $(TRIM_DIR)/constraint.sdc

# about 150 cells fill 35 % of the core at floorplan and about 45 % after port buffering and hold repair.
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY   = 0.60
export TNS_END_PERCENT = 100

# corners and margins
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing is repaired in the POST_CTS hook instead, after the SDC is read again, because the port
# budgets count from the built clock tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TRIM_TCL_DIR)/post_cts.tcl

# tracks on the cell grid
export MAKE_TRACKS   = $(TRIM_TCL_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(TRIM_TCL_DIR)/fastroute.tcl

# fillers without decap cells are placed before detailed routing so that the router sees them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(TRIM_TCL_DIR)/pre_detail_route.tcl
