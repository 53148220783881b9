# Repair after the clock tree

# Read the constraints again on the built tree. The port budgets then count
# from the registers' mean clock arrival, as they will beside the neighbours.
set ::clock_tree_built 1
read_sdc $::env(CINDEL_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
