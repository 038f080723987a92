# Timing repair after the clock tree

# Read the constraints again now that the tree exists, so that the port
# budgets count from the registers' mean clock arrival. ORFS has unset
# SDC_FILE by this stage, so the path comes in LONKET_SDC.
set ::clock_tree_built 1
source $::env(LONKET_SDC)

# repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
