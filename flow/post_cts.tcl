# After the clock tree: read the SDC again with the tree built, so the port budgets count from
# the registers' clock arrival, then repair timing and legalise.
set ::clock_tree_built 1
source $::env(RAIKOL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
