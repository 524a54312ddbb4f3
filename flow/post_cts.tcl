# ----------------------------------------------------------------------------
# post_cts.tcl   Timing repair once the clock tree is built
# ----------------------------------------------------------------------------

# Port budgets again, now from the mean clock arrival
set ::clock_tree_built 1
source $::env(ILCM_SDC)
estimate_parasitics -placement

# Setup is capped by count (see config.mk), hold is repaired in full
repair_timing_helper -setup -max_iterations 20
repair_timing_helper -hold
detailed_placement
