FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = gull_radix_logic
export DESIGN_NICKNAME = gull_radix
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang

# the clock gates instantiate the kit's sg13g2_lgcp_1 only here, because read_slang defines SYNTHESIS everywhere
export VERILOG_DEFINES = -D SG13G2_CLOCK_GATE

export SDC_FILE = $(FLOW_DIR)/gull_radix.sdc

# The generic abc pass ahead of the liberty mapping ran for over 9 minutes on the solve's multiplier, so only the
# liberty abc maps, with the area script, because timing is loose at 28 MHz. The multiplier is Booth-encoded, which
# also drops the flow's Kogge-Stone carry map and takes a sixth of the cells off.
export SYNTH_ARGS = -noabc
export SYNTH_OPERATIONS_ARGS = -booth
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
# A free site on each side of every cell keeps the row clusters of the pin access search to one cell each. With
# abutted cells the search took 9 minutes of cpu twice, once for global and once for detailed routing, against
# half a minute with the padding.
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The liberty fanout limit of 8 holds on the clock tree too. The tree is built of sg13g2_buf_2, because the default
# sg13g2_buf_16 made it the largest consumer of the logic and its slew and skew matter little at 28 MHz. The latency
# of the trees behind the clock gates is not balanced: the delay buffers that balancing put ahead of the gates ran
# through power-down, and the repair after the tree fixes the hold paths that the skew leaves.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 -sink_clustering_size 8 \
                  -buf_list sg13g2_buf_2 -no_insertion_delay

# the stock repair after the tree times ideal clocks, so post_cts.tcl propagates them through the tree and repairs there
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# no power grid analysis, which the figures do not use
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
