# ============================================================================
# post_cts.tcl    port budgets on the built tree, then timing repair
# ============================================================================

# The port budgets count from the mean clock arrival at the registers, which
# exists only once the tree is built, so the constraints are read again here
# before the repair that the flow would otherwise run ahead of this hook.
set ::clock_tree_built 1
read_sdc $::env(RAILMETER_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
