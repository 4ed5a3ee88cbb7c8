# The SDC is read again now that the tree is built, so that the port budgets
# count from the mean clock arrival at the registers.
set ::clock_tree_built 1
source $::env(BIST_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
