FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = javrik_logic
export DESIGN_NICKNAME = javrik_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/javrik_logic.sv
export SDC_FILE = $(FLOW_DIR)/javrik.sdc
export SYNTH_HDL_FRONTEND = slang

# kit Liberty, repaired at both corners and mapped at the slow one
LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(SLOW_LIB_FILES)

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export HOLD_SLACK_MARGIN = 0.2

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
