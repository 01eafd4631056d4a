# Phase generator on sg13g2_stdcell, run by flow/logic_flow.tcl

HERE := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = punctra_phasegen
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(abspath $(HERE)/../../rtl/punctra_phasegen.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HERE)/constraint.sdc

# The SDC again after the tree, which the stock flow no longer names by then
export PHASEGEN_SDC = $(HERE)/constraint.sdc
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HERE)/post_cts.tcl

# Drive strength 1 only, because every larger cell leaks more in standby and
# the 50 ns period needs none of them. The platform appends its own list, and
# the fill is placed by name, which this list does not touch.
export DONT_USE_CELLS = sg13g2_*_2 sg13g2_*_4 sg13g2_*_8 sg13g2_*_16

# Both corners repaired in one session
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export DIE_AREA  = 0 0 130 130
export CORE_AREA = 17.5 17.5 112.5 112.5
export IO_CONSTRAINTS = $(HERE)/io.tcl
export PLACE_DENSITY = 0.4

# The stock tracks miss the cell grid, so routing runs on our own
export MAKE_TRACKS = $(HERE)/make_tracks.tcl
export FASTROUTE_TCL = $(HERE)/fastroute.tcl

# Fanout limit of 8 in the Liberty binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Port buffers on the phases only, and the loads moved behind them. rst_n
# and en go straight to their cells.
export BUFFER_PORTS_ARGS = -outputs
export PHASE_BUFFER = sg13g2_buf_1
export POST_GLOBAL_PLACE_TCL = $(HERE)/balance_phases.tcl
