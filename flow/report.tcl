source [file join [file dirname [info script]] clock_gate.tcl]
check_clock_gate

set report [open $::env(REPORTS_DIR)/corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup_slack_ns = [format %.4f [sta::worst_slack -max -scene $corner]]"
  puts $report "$corner hold_slack_ns = [format %.4f [sta::worst_slack -min -scene $corner]]"
}
close $report
