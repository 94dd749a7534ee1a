set clear_pins [get_pins -of_objects [get_cells *] -filter "name==RESET_B"]
set cleared_outputs [get_pins -of_objects [get_cells -of_objects $clear_pins] -filter "direction==output"]
set report $::env(LOG_DIR)/6_clear_paths.log
set fields {slew cap input net fanout}

# GUARDS
# A lost clear arc or recovery check would only raise the worst slack, so stop the
# flow rather than report a figure without them.
if { [llength $clear_pins] == 0 } {
  error "clear_paths: no RESET_B pin in the netlist"
}
set arc_paths [find_timing_paths -from [get_ports RDONE] -through $clear_pins \
  -through $cleared_outputs -to [get_ports WL_REQ] -path_delay max]
if { [llength $arc_paths] == 0 } {
  error "clear_paths: no path from RDONE through RESET_B to WL_REQ, clear arcs are not timed"
}
set roles {}
foreach path_end [find_timing_paths -to $clear_pins -path_delay min_max -group_path_count 100] {
  lappend roles [$path_end check_role]
}
foreach role {recovery removal} {
  if { [lsearch -exact $roles $role] < 0 } {
    error "clear_paths: no $role check at RESET_B"
  }
}

# REPORT
set channel [open $report w]
puts $channel "RESET_B pins: [lsort [lmap pin $clear_pins {get_full_name $pin}]]"
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set worst [lindex [find_timing_paths -scenes $corner -path_delay $delay -sort_by_slack] 0]
    set endpoint [get_full_name [[$worst vertex] pin]]
    puts $channel [format "worst %s slack at %s: %.4f ns (%s, %s)" $delay $corner \
      [expr {[$worst slack] * 1e9}] [$worst check_role] $endpoint]
  }
}
close $channel

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -scenes $corner -path_delay $delay -to $clear_pins \
      -format full_clock_expanded -fields $fields >> $report
    report_checks -scenes $corner -path_delay $delay -through $clear_pins -through $cleared_outputs \
      -format full_clock_expanded -fields $fields >> $report
  }
}
