# ==============================================================================
# corner_slack.tcl    Worst slack of the routed design at each corner
# ==============================================================================
# Runs after the final report, on the routed design with its extracted
# parasitics. report_worst_slack takes no corner here, so the slack of each
# path group is reported one corner at a time.

set report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete -force $report

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set handle [open $report a]
        puts $handle "Corner: $corner"
        puts $handle "Check: $check"
        close $handle
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $report
    }
}
