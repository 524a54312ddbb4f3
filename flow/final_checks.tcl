# ----------------------------------------------------------------------------
# final_checks.tcl   Slack by corner and clock, and unrouted nets
# ----------------------------------------------------------------------------
# Runs in the flow's final session, after extraction.

# Worst slack of each path group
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

# Signal nets with two or more pins and no routed wire
set signal_nets 0
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  incr signal_nets
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
set report [open $::env(REPORTS_DIR)/ilcm_routing.rpt w]
puts $report "signal_nets $signal_nets"
puts $report "unrouted_nets $unrouted"
close $report
