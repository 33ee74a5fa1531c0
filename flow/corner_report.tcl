# Worst slack at each corner

set report_file $::env(REPORTS_DIR)/6_corners.rpt
set stream [open $report_file w]

# Write the worst setup and hold slack of each corner
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -scene $corner -max]
  set hold [sta::worst_slack -scene $corner -min]
  puts $stream [format "%s setup %.4f" $corner $setup]
  puts $stream [format "%s hold %.4f" $corner $hold]
}
close $stream

# Write the constraints as the timer holds them, derates included
write_sdc $::env(REPORTS_DIR)/6_timing.sdc

# Write the worst paths of each corner for the reader
foreach corner $::env(CORNERS) {
  set paths $::env(REPORTS_DIR)/6_paths_$corner.rpt
  report_checks -scene $corner -path_delay max -format full_clock_expanded > $paths
  report_checks -scene $corner -path_delay min -format full_clock_expanded >> $paths
}
