# pre_route.tcl: filler cells before detailed routing (flow/config.mk, PRE_DETAIL_ROUTE_TCL),
# so that the router sees the rows as they will be and its DRC count covers them. The flow's
# own filler step after routing then finds no gap left.
filler_placement $::env(FILL_CELLS)
check_placement
