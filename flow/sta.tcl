set ::script [info script]
set ::extra_inputs {}
source [file join [file dirname [info script]] design.tcl]

puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
check_setup -verbose

# Standard-cell area: every instance but the fillers and taps, which hold no logic.
set block [ord::get_db_block]
set per_um [[ord::get_db_tech] getDbUnitsPerMicron]
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] in {CORE_WELLTAP CORE_SPACER}} continue
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $per_um / $per_um}]
}
puts "area_um2 = [format %.1f $area]"
puts "antenna_violations = [check_antennas]"
