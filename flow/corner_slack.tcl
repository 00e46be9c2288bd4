# worst setup and hold slack of each corner, after the final parasitics
set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
set handle [open $report w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack] 0]
    if { $path eq "" } {
      puts $handle "$corner $check none"
    } else {
      puts $handle "$corner $check [sta::format_time [$path slack] 4]"
    }
  }
}
close $handle
