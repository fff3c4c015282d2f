# Trim logic on the stock flow

export DESIGN_NAME     = trim_logic
export DESIGN_NICKNAME = trim_logic
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(ROOT_DIR)/rtl/trim_search.sv $(ROOT_DIR)/rtl/trim_logic.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is unset after placement, so the tree's hook finds the constraint under this name
export TRIM_SDC_FILE = $(SDC_FILE)

# abc's target, the 10 MHz trim clock
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Both corners repaired in one session
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# The platform's tracks miss the cells' grid
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port delays count from the built tree, so timing is repaired after the constraint is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# Decaps in the fill break the router's rules
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Repeatable detailed routing
export OR_SEED = 1
