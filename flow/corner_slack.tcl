# ============================================================================
# corner_slack.tcl   Worst slack of each path group at each corner
# ============================================================================
# Runs after the flow's final report, on the extracted parasitics, and
# writes 6_corner_slack.rpt beside it: one section for each corner and check.

set castor_report $::env(REPORTS_DIR)/6_corner_slack.rpt
set castor_channel [open $castor_report w]
close $castor_channel

foreach castor_corner $::env(CORNERS) {
    foreach {castor_check castor_delay} {setup max hold min} {
        set castor_channel [open $castor_report a]
        puts $castor_channel "=========================================================================="
        puts $castor_channel "$castor_corner $castor_check"
        puts $castor_channel "--------------------------------------------------------------------------"
        close $castor_channel
        report_checks -path_delay $castor_delay -scenes $castor_corner \
            -format slack_only -digits 4 >> $castor_report
    }
}
