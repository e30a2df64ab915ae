# Port delays count from the mean register clock arrival once the tree exists, so the SDC is read again
# before the repair that SKIP_CTS_REPAIR_TIMING held back.
set ::clock_tree_built 1
source $::env(WPHY_SDC)

# The gearbox window's cells were placed by hand before global placement (window_place.tcl) and are kept
# from this repair.
detailed_placement
estimate_parasitics -placement

repair_timing_helper -setup
repair_timing_helper -hold
detailed_placement
check_placement -verbose
