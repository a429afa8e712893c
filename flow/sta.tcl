# ============================================================================
# sta.tcl    worst slack of the routed controller at one corner
# ============================================================================

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb

# ----------------------------------------------------------------------------
# Parasitics
# ----------------------------------------------------------------------------
# The platform's extraction rules hold one nominal model. The corner's RC is
# that model scaled, up at the slow corner and down at the fast one.

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
set factor $::env(FLOW_RC_FACTOR)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $::env(FLOW_SPEF)

# ----------------------------------------------------------------------------
# Constraints on the built tree
# ----------------------------------------------------------------------------
# The parasitics are read after the constraints, because a load set after
# them is timed wrongly until they are read again.

set ::clock_tree_built 1
read_sdc $::env(RAILMETER_SDC)
read_spef $::env(FLOW_SPEF)

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
# Cell area leaves out the filler cells.

puts "== layout"
check_antennas
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set area 0.0
set cells 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE_SPACER"} continue
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
  incr cells
}
puts [format "cell_area_um2 %.1f" $area]
puts "cells $cells"

puts "== setup"
report_checks -path_delay max -group_path_count 1 -digits 4
report_worst_slack -max -digits 4

puts "== hold"
report_checks -path_delay min -group_path_count 1 -digits 4
report_worst_slack -min -digits 4

puts "== end"
