# post_cts.tcl: timing repair once the clock tree stands (flow/config.mk, POST_CTS_TCL, with
# SKIP_CTS_REPAIR_TIMING = 1). The input budgets count from the registers' mean clock
# arrival (constraint.sdc, at_mean_arrival), which exists only now: read the SDC again with
# the tree marked built, then repair setup and hold on both corners and legalise.
# ORFS unsets SDC_FILE by this stage; config.mk passes the path as DECODER_SDC.
set ::clock_tree_built 1
read_sdc $::env(DECODER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
