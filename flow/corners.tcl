# SLACK, POWER AND AREA BY CORNER
# Runs after the final report, on the extracted parasitics. The stock report
# gives the worst slack over both corners together.
set corner_report $::env(REPORTS_DIR)/6_corners.rpt
close [open $corner_report w]

foreach corner $::env(CORNERS) {
  set file [open $corner_report a]
  puts $file "Corner: $corner"
  puts $file "worst slack max [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts $file "worst slack min [format %.4f [sta::worst_slack -corner $corner -min]]"
  close $file
  report_power -corner $corner >> $corner_report
}

set file [open $corner_report a]
puts $file "Design area [sta::format_area [rsz::design_area] 0] u^2 [format %.0f [expr {[rsz::utilization] * 100}]]% utilization."
close $file
