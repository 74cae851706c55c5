# ag_search on ihp-sg13g2, stock OpenROAD-flow-scripts

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PDK_ROOT ?= /opt/pdk
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = ag_search
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/ag_search.sv)
export SDC_FILE      = $(FLOW_DIR)/ag_search.sdc

# Liberty from the kit
# The platform carries an older characterisation of the same cells. The kit's is the one the
# flow bench times against, so synthesis and repair use it too.
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS        = slow fast

# Synthesis
# Paths and source lines stay out of the netlist, so that two trees give the same one.
export SYNTH_REPEATABLE_BUILD = 1
export SYNTH_CANONICALIZE_TCL = $(FLOW_DIR)/clock_gate.tcl
# Area mapping, since a 250 ns period leaves ABC's speed script nothing to gain
export ABC_AREA = 1

# Hold repair margin
export HOLD_SLACK_MARGIN = 0.15

# Floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.65
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl

# Clock tree
# The library's fanout limit of 8 binds the tree too, so leaf clusters stay at eight sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill cells only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
