# Port budgets on the built tree, then the repair that cts.tcl skipped

# The SDC measures its port delays from the registers' mean clock arrival, which
# exists only once the tree is built, so it is read again here.
set ::clock_tree_built 1
source $::env(LUBIQ_SEQ_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
