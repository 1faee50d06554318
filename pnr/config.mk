# ORFS design config of the issue-5 block (run by pnr/flow.py:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=pnr/config.mk WORK_HOME=build/pnr/orfs ...)
# The generated inputs (netlist, SDC, which LEF/Liberty/GDS of our cells) are in build/pnr/src/,
# written by `python -m pnr.views` from pnr/block.yaml and the cells that have landed.
GTL_PNR_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
GTL_PNR_SRC ?= $(abspath $(GTL_PNR_DIR)/../build/pnr/src)
include $(GTL_PNR_SRC)/views.mk

export DESIGN_NAME     = txrow
export DESIGN_NICKNAME = txrow
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(GTL_PNR_SRC)/txrow.v
export SDC_FILE        = $(GTL_PNR_SRC)/txrow.sdc

# floorplan: 3.78 um CoreSite rows; the core margin leaves room for the TopMetal1/2 PDN ring
# (platform pdn.tcl: Metal1 follow-pin rails on the rows, ring, TM1/TM2 stripes)
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.45
# pins: the tap outputs in tap order on the right edge, the inputs on the left (pnr/io.tcl)
export IO_CONSTRAINTS = $(GTL_PNR_DIR)/io.tcl

# our instances survive synthesis (Liberty cells are black boxes to Yosys).  The resizer may not
# pick one of our cells (dont_use) and only swaps within a footprint (platform MATCH_CELL_FOOTPRINT),
# so it cannot turn an instance of ours into another cell; pnr_cover checks that every instance of
# the generated netlist is still there with its master.  (dont_touch is no option: CTS and
# buffering must reconnect our flops' clock and output pins.)
export DONT_USE_CELLS += gtl_*

# the post-global-route repairs keep the platform's footprint rule (ORFS drops MATCH_CELL_FOOTPRINT
# in its grt stage; pnr/grt_footprint.tcl says why and puts it back)
export PRE_GLOBAL_ROUTE_TCL = $(GTL_PNR_DIR)/grt_footprint.tcl

# CTS from the three clock roots only: TritonCTS would otherwise follow the clock through the
# latch-mux select into the serial data net (it ignores set_sense -stop_propagation)
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets {CLK c2 c4}
# and keeps CTS's repair_clock_inverters off the tap drivers after the last latch-mux stages
# (pnr/cts_pre.tcl says why)
export PRE_CTS_TCL  = $(GTL_PNR_DIR)/cts_pre.tcl
export POST_CTS_TCL = $(GTL_PNR_DIR)/cts_post.tcl

# timing repair (hold/removal) sees the typ and slow corners, as sign-off does (tt and ss)
export CORNERS = typ slow

export USE_FILL = 1

# deterministic runs: the detailed router's seed (ORFS's only seed, detail_route -or_seed) is fixed
export OR_SEED = 42
