set ::clock_tree_built 1
source $::env(GULL_RADIX_SDC)
estimate_parasitics -placement

# Antenna diodes placed after global routing count as loads against the liberty fanout limit of 8, and one net of
# seven loads took five of them. The repair here holds nets to five loads, which leaves room for the diodes.
set_max_fanout 5 [current_design]
repair_design
set_max_fanout 8 [current_design]
repair_timing_helper
detailed_placement
check_placement -verbose
