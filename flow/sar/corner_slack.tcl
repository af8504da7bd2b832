# ==============================================================================
# corner_slack.tcl -- worst slack of each corner in the final design
# ==============================================================================

# The stock report gives the worst slack over both corners only. This one is
# sourced after it, on the same extracted parasitics and derates.
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report w]

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set out [open $report a]
        puts $out "corner $corner $check"
        close $out
        report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $report
    }
}
