export DESIGN_NAME = begtwin_ctrl
export DESIGN_NICKNAME = begtwin_ctrl
export PLATFORM = ihp-sg13g2

export ENGINE_FLOW := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(ENGINE_FLOW)../rtl/begtwin_ctrl.sv
export SDC_FILE = $(ENGINE_FLOW)begtwin_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.65

# CLOCK TREE
# Liberty allows a fanout of 8, on the clock too, so leaves are clustered by 8 at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# Fillers only, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export MAKE_TRACKS = $(ENGINE_FLOW)make_tracks.tcl
export FASTROUTE_TCL = $(ENGINE_FLOW)fastroute.tcl

# METAL FILL
# The platform's fill rules (fill.json), so that the kit's density rules can run on the GDS
export USE_FILL = 1
