# CONSTRAINTS WITH THE BUILT TREE
set ::clock_tree_built 1
source $::env(MOCVF_SDC)

# TIMING REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
