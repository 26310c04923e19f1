# ----------------------------------------------------------------------------
# post_cts.tcl  port budgets on the built tree, then timing repair
# ----------------------------------------------------------------------------

# The budgets count from the mean arrival at the registers, which exists
# only once the tree is built, so the SDC is read again here.
set ::clock_tree_built 1
source $::env(DIGITAL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
