# worst slack of each corner, on the parasitics that the final step extracted
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    puts $report "corner $corner"
    puts $report "worst slack max [format %.4f [sta::worst_slack -corner $corner -max]]"
    puts $report "worst slack min [format %.4f [sta::worst_slack -corner $corner -min]]"
}
close $report
