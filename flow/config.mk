# KOKSA control logic on ihp-sg13g2

export DESIGN_NAME = koksa_ctrl
export DESIGN_NICKNAME = koksa_ctrl
export PLATFORM = ihp-sg13g2

export FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
export ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# Sources
export VERILOG_FILES = $(ROOT_DIR)/rtl/koksa_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/koksa_ctrl.sdc

# Corners
export KOKSA_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES = $(KOKSA_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KOKSA_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KOKSA_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# Clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
