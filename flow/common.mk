FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export PLATFORM = ihp-sg13g2

# SOURCES
# The package goes first, and the rest is whatever rtl/ holds
export VERILOG_FILES = $(RTL_DIR)/el_pkg.sv $(filter-out %/el_pkg.sv,$(sort $(wildcard $(RTL_DIR)/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 4000

# ABC's buffers made a third of the RX cells, and every later step pays for them.
# They go before placement, and repair_design buffers what placement shows needs it.
export REMOVE_ABC_BUFFERS = 1

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# CLOCK TREE
# Liberty allows a fanout of 8, which binds the tree's leaves and root too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export FLOW_SDC = $(SDC_FILE)

# PLACEMENT
export GPL_TIMING_DRIVEN = 0

# POWER GRID
export PDN_TCL = $(FLOW_DIR)/pdn.tcl

# ROUTING
# The platform's tracks miss the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Pin access with the default of three access points a pin took most of the routers'
# time on these cells. One serves, and the routed result is checked all the same.
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pre_global_route.tcl
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -min_access_points 1

# FILLERS
# Fill cells only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# REPORTS
# The bench times the routed layout in a session of its own, so the flow's metric reports
# at every stage would only repeat it
export SKIP_REPORT_METRICS = 1

export NUM_CORES = 3
