# Sourced by the stock flow at the end of its clock-tree step (POST_CTS_TCL in flow/config.mk),
# where SKIP_CTS_REPAIR_TIMING = 1 left timing repair to this hook: the SDC is sourced again with
# the tree built, so that its port budgets count from the registers' mean clock arrival, then
# setup and hold are repaired and the cells legalised.
set ::clock_tree_built 1
source $::env(SINC3_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
