# ----------------------------------------------------------------------------
# corner_slack.tcl    worst slack at each Liberty corner
# ----------------------------------------------------------------------------

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set paths [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack]
        if {[llength $paths] == 0} {
            error "no $check path at corner $corner"
        }
        set slack [sta::format_time [[lindex $paths 0] slack] 4]
        puts $report "worst $check slack $corner $slack"
    }
}
close $report
