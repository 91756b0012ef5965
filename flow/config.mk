FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = gull_radix_logic
export DESIGN_NICKNAME = gull_radix
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang

export SDC_FILE = $(FLOW_DIR)/gull_radix.sdc

# the generic abc pass ahead of the liberty mapping ran for over 6 minutes on the solve's multipliers, so only the
# liberty abc maps, with the area script, which takes a third of the time and timing is loose at 28 MHz
export SYNTH_ARGS = -noabc
export ABC_AREA = 1

# the flow drops SDC_FILE before clock tree synthesis, so post_cts.tcl reads it under this name
export GULL_RADIX_SDC = $(FLOW_DIR)/gull_radix.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# the liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the stock repair after the tree times ideal clocks, so post_cts.tcl propagates them through the tree and repairs there
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# no power grid analysis, which the figures do not use
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
