# Post-tree timing repair

# Rebase the port budgets on the built tree
set ::clock_tree_built 1
source $::env(ALR_SDC_FILE)

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
