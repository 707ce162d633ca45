# Band select: the kit's OpenROAD flow on rtl/band_select.sv
# benches/flow.py runs it as make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk, with WORK_HOME in its run folder.

HERE := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = band_select
export DESIGN_NICKNAME = band_select
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(HERE)/../rtl/band_select.sv
export SDC_FILE = $(HERE)/band_select.sdc
# Yosys's own reader rejects the RTL's casts, so slang reads it
export SYNTH_HDL_FRONTEND = slang

# About 360 cells of 5,800 um2 after synthesis: a fixed die of 140 um a side, with the stock 17.5 um margin for
# the supply ring, fills 54 % of the core
export DIE_AREA = 0 0 140 140
export CORE_AREA = 17.5 17.5 122.5 122.5
export PLACE_DENSITY = 0.6

# Repair and report at the kit's slow and fast corners, not at typical alone
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too: leaves of 8 at most, and buffers along the root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid and a global-routing layer adjustment of 0.3: on this kit the two cut routing
# time to a third (sign-off's closing notes, ihp-sg13g2)
export MAKE_TRACKS = $(HERE)/make_tracks.tcl
export FASTROUTE_TCL = $(HERE)/fastroute.tcl

# Fillers without decap cells, placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(HERE)/fill.tcl
