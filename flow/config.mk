export DESIGN_NAME = palpump_backend
export DESIGN_NICKNAME = palpump_backend
export PLATFORM = ihp-sg13g2

PROJECT_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(PROJECT_FLOW)))

# SOURCES
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE = $(PROJECT_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The generic ABC pass inside Yosys' synth ran for more than 13 minutes on this design. It is
# skipped, and the flow's own ABC still maps to the cells.
export SYNTH_ARGS = -noabc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# FLOORPLAN AND PLACEMENT
# A sparse core, because detailed routing converged sooner at 30% than at 40%.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# Tracks on the cells' own grid (0.48 um across, 0.42 um up) on Metal1 to Metal5.
export MAKE_TRACKS = $(PROJECT_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_FLOW)/fastroute.tcl

# Decap cells are kept out of the post-route fill, since they were not clean when placed that late.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
