# ------------------------------------------------------------------
# post_cts.tcl   timing repair once the clock tree is built
# ------------------------------------------------------------------

# The SDC is read again so that the clocks are propagated through the
# tree before repair. SDC_FILE is unset at this step.
set ::clock_tree_built 1
source $::env(KOS_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
