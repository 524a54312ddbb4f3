# ----------------------------------------------------------------------------
# final_slack.tcl   Worst slack by corner and clock, after extraction
# ----------------------------------------------------------------------------

set report [open $::env(REPORTS_DIR)/ilcm_final_slack.rpt w]
puts $report "# check corner clock slack_ps endpoint"
foreach name $::env(CORNERS) {
  foreach {check side} {setup max hold min} {
    foreach path [find_timing_paths -path_delay $side -corner $name -group_path_count 1 -endpoint_path_count 1] {
      set clock [get_property $path endpoint_clock]
      set clock_name [expr {$clock eq "" ? "none" : [get_name $clock]}]
      puts $report [format "%s %s %s %.3f %s" $check $name $clock_name [get_property $path slack] \
                      [get_full_name [get_property $path endpoint]]]
    }
  }
}
close $report
