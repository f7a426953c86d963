set ::clock_tree_built 1

# CONSTRAINTS AGAIN
# The port budgets count from the built tree's mean arrival. The flow has unset SDC_FILE by now.
source $::env(ENKLO_SDC)

# REPAIR
repair_timing_helper
detailed_placement
