# ------------------------------------------------------------------------------
# report.tcl : routed SAR timing at one corner
# ------------------------------------------------------------------------------

foreach library $::env(REPORT_LIBS) {
  read_liberty $library
}
read_db $::env(REPORT_ODB)
read_sdc $::env(REPORT_SDC)
set_propagated_clock [all_clocks]

# ==============================================================================
# Parasitics
# ==============================================================================
# The platform's rules hold one nominal corner, so the wires are scaled to
# the corner's RC instead.
set factor $::env(REPORT_RC_FACTOR)
define_process_corner -ext_model_index 0 X
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
extract_parasitics -ext_model_file $::env(REPORT_RCX)
write_spef $::env(REPORT_SPEF)
read_spef $::env(REPORT_SPEF)

# ==============================================================================
# Reports
# ==============================================================================
puts "corner = $::env(REPORT_CORNER)"
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3
report_design_area

set cells 0
foreach instance [[ord::get_db_block] getInsts] {
  set type [[$instance getMaster] getType]
  if {[string match CORE* $type] && $type ne "CORE_SPACER"} { incr cells }
}
puts "logic cells = $cells"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
