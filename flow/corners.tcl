# Each figure goes on a line of its own in 6_corners.rpt, which scripts/flow.py reads. The
# session holds both Liberty corners and the extracted parasitics of the final report.
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]

# slack at each corner
foreach corner $::env(CORNERS) {
  puts $report [format "setup_slack_ns %s %.4f" $corner [worst_slack -max -corner $corner]]
  puts $report [format "hold_slack_ns %s %.4f" $corner [worst_slack -min -corner $corner]]
}

# cells and area, fillers left out
set block [ord::get_db_block]
set dbu [[$block getTech] getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master getType] == "CORE_SPACER" } {
    continue
  }
  incr cells
  set cell_area [expr { $cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu }]
}
set die [$block getDieArea]
puts $report "cells $cells"
puts $report [format "cell_area_um2 %.1f" $cell_area]
puts $report [format "die_area_um2 %.1f" [expr { double([$die dx]) * [$die dy] / $dbu / $dbu }]]

# power at each corner
# The data inputs carry PRBS, half of whose bits change each word; the other inputs keep
# OpenSTA's default of 0.1 changes a cycle.
set_power_activity -input -activity 0.1
set_power_activity -input_ports [get_ports $::env(DATA_PORTS)] -activity 0.5
foreach corner $::env(CORNERS) {
  set total [lindex [sta::design_power [sta::find_scene $corner]] 3]
  puts $report [format "power_mw %s %.4f" $corner [expr { $total * 1e3 }]]
}

# constraint check
sta::redirect_string_begin
check_setup -verbose
foreach line [split [sta::redirect_string_end] "\n"] {
  if { [string trim $line] != "" } {
    puts $report "check_setup $line"
  }
}
puts $report "end"
close $report

# worst paths at each corner, for reading only
sta::redirect_file_begin $::env(REPORTS_DIR)/6_corners_paths.rpt
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -corner $corner -group_path_count 5 -fields {slew cap fanout} -digits 3
  report_checks -path_delay min -corner $corner -group_path_count 5 -digits 3
}
sta::redirect_file_end
