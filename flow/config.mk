# Controller through the kit's stock OpenROAD flow (ORFS), ihp-sg13g2, sg13g2_stdcell.
# Run by flow/run.sh; make runs in $(FLOW_HOME), so every path here is absolute.

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
STDCELL_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = controller
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES  = $(PROJECT_ROOT)/rtl/controller.sv
export SDC_FILE       = $(PROJECT_ROOT)/flow/constraint.sdc
# SDC_FILE is unset by the clock tree stage: its hook reads this one
export CONTROLLER_SDC = $(PROJECT_ROOT)/flow/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 250000

# Kit Liberty; both corners repaired
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Routing tracks on the cell grid
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Clock tree within Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair once the tree is built, against port budgets from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# Fillers without decaps, placed before detailed routing
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/fill.tcl

# Worst slack at each corner
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corners.tcl
