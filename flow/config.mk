# correction stage through the stock flow on ihp-sg13g2
FLOW_CONFIG_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_CONFIG_DIR)/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = correction
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/correction.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_CONFIG_DIR)constraint.sdc

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)tracks.tcl

# clock tree
# Liberty limits every fanout to 8, the clock tree included, so the leaf clusters stay at 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing is repaired after the tree in the hook, once the SDC has been read again with the
# clock propagated. The flow no longer holds SDC_FILE there, so the path goes by its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_CONFIG_DIR)post_cts.tcl
export CORRECTION_SDC = $(SDC_FILE)

# routing
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)fastroute.tcl

# The flow places fillers after detailed routing, where decap cells were not clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
