# Timing repair after the tree, with port budgets at the built tree's mean arrival
set ::clock_tree_built 1
source $::env(MR_CONSTRAINTS)
# Every short register path needs hold buffers against the 50 ps hold uncertainty at the fast
# corner, which takes more than the default fifth of the design in buffers.
repair_timing_helper -max_buffer_percent 40
detailed_placement
check_placement -verbose
