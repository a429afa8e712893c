# ============================================================================
# pre_route.tcl    filler cells ahead of detailed routing
# ============================================================================

filler_placement $::env(RAILMETER_FILL_CELLS)
check_placement
