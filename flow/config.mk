# autir_cal, the calibration controller, through the OpenROAD flow (ORFS, platform
# ihp-sg13g2). flow/run_flow.sh runs it as
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow
# so that every output lands under build/flow/ (never committed).
# The settings below the design's own are the kit's traps as the sign-off's notes on closing
# give them for ihp-sg13g2: both corners repaired, hold margin, clock-tree fanout, tracks.

AUTIR_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
AUTIR_ROOT := $(abspath $(AUTIR_FLOW)/..)

export DESIGN_NAME     = autir_cal
export DESIGN_NICKNAME = autir_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(AUTIR_ROOT)/rtl/autir_cal.sv
export SDC_FILE      = $(AUTIR_FLOW)/constraint.sdc
# SystemVerilog through Yosys's built-in slang front end
export SYNTH_HDL_FRONTEND = slang

# A small block (26 registers): a dense core keeps the clock wires short (the outputs'
# 0.7 ns holds the clock tree's latency); the platform's default margin holds its supply ring.
export CORE_UTILIZATION = 60
export PLACE_DENSITY    = 0.75
# The outputs are driven by their registers straight (an output buffer costs about 0.1 ns of
# the 0.7 ns at the slow corner); the inputs carry their drivers' models in the SDC.
export DONT_BUFFER_PORTS = 1
# Every pin on the bottom edge, toward the trim DAC and the comparator: the clock pin then
# sits near the output registers and their clock branch (flow/post_cts.tcl).
export PLACE_PINS_ARGS = -exclude left:* -exclude right:* -exclude top:*

# Timing repair at both of the kit's extreme corners (the stock flow repairs one corner),
# with some hold margin.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# The Liberty's fanout limit of 8 binds the clock tree too: leaf clusters of 8 at most, and
# buffers along the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# After the tree: the output registers moved to a shallower branch, then timing repair
# (flow/post_cts.tcl; the flow's own repair after the tree is skipped for it).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(AUTIR_FLOW)/post_cts.tcl

# The platform's tracks miss the cells' grid: 0.48 um in x and 0.42 um in y on Metal1 to
# Metal5, and a routing layer adjustment of 0.3.
export MAKE_TRACKS   = $(AUTIR_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(AUTIR_FLOW)/fastroute.tcl

# Fill without decap cells (the platform's list has sg13g2_decap_4 and _8).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# A shared machine: the flow's multi-threaded steps (placement, routing) on two threads.
export NUM_CORES = 2
