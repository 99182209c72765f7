# Worst slack of each corner alone, with the derate of the SDC.
set handle [open $::env(REPORTS_DIR)/corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $handle [format "%s setup %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts $handle [format "%s hold %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
close $handle
