set ::clock_tree_built 1
source $::env(PUCON_SDC)
# the worst slack stops moving after a few hundred passes, and further passes cost minutes
repair_timing_helper -max_iterations 400
detailed_placement
