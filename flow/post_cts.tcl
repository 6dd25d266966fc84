# After the clock tree: the port budgets count from the built tree's mean arrival, so the
# constraints are read again before the timing repair that the flow skipped in CTS.
set ::clock_tree_built 1
source $::env(BOTLA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
