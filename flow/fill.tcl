# Fill cells before detailed routing (PRE_DETAIL_ROUTE_TCL in flow/config.mk), so that the
# router sees their rails; the flow's own fill step after routing then finds no gap.
filler_placement $::env(FILL_CELLS)
global_connect
check_placement -verbose
