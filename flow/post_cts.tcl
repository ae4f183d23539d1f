# the ripple clocks join once the tree is built, then timing is repaired with them
set ::clock_tree_built 1
read_sdc $::env(MIXLOCK_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
