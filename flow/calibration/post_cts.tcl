# Timing repair on the built tree

# Read the constraints again, now with the tree propagated
set ::clock_tree_built 1
source $::env(CALIBRATION_SDC)
estimate_parasitics -placement

# Repair setup and hold at both corners, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
