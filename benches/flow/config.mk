# Slice logic in the stock flow

# FLOW_BENCH (this folder) and FLOW_RTL (the run's copy of the slice's sources)
# come from run_flow.

export DESIGN_NAME     = slice_top
export DESIGN_NICKNAME = saulane_slice
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_RTL)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_BENCH)/constraint.sdc

# Repair at both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60

# Take out synthesis's buffers, and let repair buffer where it must
export REMOVE_ABC_BUFFERS = 1

# Put the ports on the top and bottom edges
# At the left and right edges every row's rail has a via stack up to the
# power ring, and a port on Metal3 beside one breaks its spacing.
export PLACE_PINS_ARGS = -corner_avoidance 20 -exclude left:* -exclude right:*

# Leave a site either side of every cell for its pin access on Metal2
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Report only at the end, in the bench's own timing session
export SKIP_REPORT_METRICS = 1

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves and root too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair after the tree is built, against port delays that count from it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_BENCH)/post_cts.tcl
export FLOW_SDC               = $(FLOW_BENCH)/constraint.sdc

# Routing
# Repair ends with the tree, whose placement estimate leaves the margins
# below, so global routing does not repair again.
export SKIP_INCREMENTAL_REPAIR = 1
# The platform's tracks miss the cells' grid, so they are made on it.
export MAKE_TRACKS   = $(FLOW_BENCH)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_BENCH)/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 20

# Fill with plain filler before detailed routing, and repair antennas around it
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_BENCH)/pre_route.tcl
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL = $(FLOW_BENCH)/post_route.tcl
