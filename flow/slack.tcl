# least setup and hold slack at each corner, on the extracted routed design
set rpt [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $rpt [format "setup_slack_ns %s = %.4f" $corner [sta::worst_slack -scene $corner -max]]
  puts $rpt [format "hold_slack_ns %s = %.4f" $corner [sta::worst_slack -scene $corner -min]]
}
close $rpt
foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay min_max -format full_clock \
    > $::env(REPORTS_DIR)/6_paths_$corner.rpt
}
