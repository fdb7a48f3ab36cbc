# Timing repair on the built tree
# The SDC is read again once the tree exists, so that repair sees propagated clocks. ORFS has unset
# SDC_FILE by this stage, hence PESTAC_SDC.
set ::clock_tree_built 1
source $::env(PESTAC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
