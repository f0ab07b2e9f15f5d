export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sequencer.sv
export SDC_FILE = $(FLOW_DIR)/sequencer.sdc

# read again by the repair step after the tree, where SDC_FILE is no longer set
export SEQUENCER_SDC = $(SDC_FILE)

# timed and repaired at both ends of the supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# The stock grid's TopMetal straps don't fit a smaller core. At 20 and 30% utilisation pdngen
# stops with PDN-0185.
export CORE_UTILIZATION = 15
export PLACE_DENSITY = 0.6

# hand-placed clock gate
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_gate.tcl

# routing tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the repair after the tree runs from POST_CTS_TCL with the propagated clock
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# fill without the decap cells, before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

# worst slack at each corner and unrouted nets, for the flow bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/report.tcl
