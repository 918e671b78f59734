# ============================================================================
# corner_report.tcl   Routed slack of each corner
# ============================================================================

set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set path_report  $::env(REPORTS_DIR)/6_corner_paths.rpt
file delete $slack_report $path_report

foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        foreach report [list $slack_report $path_report] {
            set stream [open $report a]
            puts $stream "corner $corner $check"
            close $stream
        }
        report_checks -path_delay $side -scenes $corner -format slack_only -digits 4 >> $slack_report
        report_checks -path_delay $side -scenes $corner -group_path_count 5 \
            -format full_clock_expanded -fields {slew cap fanout} -digits 3 >> $path_report
    }
}
