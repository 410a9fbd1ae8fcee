# hpw_ctrl on the stock ihp-sg13g2 flow

HPW_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
HPW_FLOW := $(HPW_ROOT)/flow

export DESIGN_NAME = hpw_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(HPW_ROOT)/rtl/hpw_ctrl.sv
export SDC_FILE = $(HPW_FLOW)/hpw_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_CANONICALIZE_TCL = $(HPW_FLOW)/synth_collapse.tcl

# Time both Liberty corners in every step
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02
export TNS_END_PERCENT = 100
# The SDC sets its periods through Tcl variables, which the platform's sed misses.
export ABC_CLOCK_PERIOD_IN_PS = 1390

# Floorplan
export CORE_UTILIZATION = 40
export MAKE_TRACKS = $(HPW_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(HPW_FLOW)/fastroute.tcl

# Spread the cells evenly over the core
# At 0.60 the placer packed them into the middle, and the detailed router's
# worker there took most of its time. An addon of 0 sets the density 1% above
# the even spread.
export PLACE_DENSITY_LB_ADDON = 0

# Keep the clock tree within the Liberty fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Give each pin one access point in global and detailed routing
# On these tracks nearly every signal pin has an on-track via point. The default
# of three adds off-track points, each a line across the router's search grid,
# which grew about fivefold in each direction. DETAILED_ROUTE_ARGS replaces the
# stock arguments, so they are repeated.
export PRE_GLOBAL_ROUTE_TCL = $(HPW_FLOW)/access_points.tcl
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -drc_report_iter_step 5 -verbose 1 -min_access_points 1

# Fill without decap cells, which leak about ten times more per area
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
export PRE_DETAIL_ROUTE_TCL = $(HPW_FLOW)/fill_before_route.tcl
export POST_FINAL_REPORT_TCL = $(HPW_FLOW)/write_routed_netlist.tcl
