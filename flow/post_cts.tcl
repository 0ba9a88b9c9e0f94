# Timing repair once the clock trees exist, with propagated clocks from our own constraints
set ::clock_tree_built 1
read_sdc $::env(GREY_RING_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
