# Run by the flow after its final report (POST_FINAL_REPORT_TCL), in the session that holds the routed design,
# its extracted parasitics and the slow and fast corners. It writes $REPORTS_DIR/6_rhotick_timing.rpt, which
# flow/run.sh reads:
#   slack CORNER setup NS hold NS      worst slack at that corner alone
#   derate CORNER late PCT early PCT    the derate measured on that corner's worst setup and hold paths
#   sdc set_timing_derate ...           the derate commands that this session holds (write_sdc)
# A derate is measured, not read from a setting: the arrival of each corner's worst setup and hold path
# from clk with the session's derates, against the same path with them removed. The derates are restored
# afterwards.

set rpt_file $::env(REPORTS_DIR)/6_rhotick_timing.rpt
set sdc_file $::env(REPORTS_DIR)/6_rhotick_timing.sdc
set rpt [open $rpt_file w]

# A path is measured from the rising edge of clk at time zero to its endpoint: the clock tree, the launching
# register and the data path, all of which the derate scales. Its points are kept as -rise_through and
# -fall_through arguments, so that the same path, edge for edge, can be timed again without the derates.
proc rhotick_worst_path { corner min_max throughs } {
  set ends [find_timing_paths -path_delay $min_max -corner $corner -sort_by_slack -group_path_count 1 \
    -rise_from [get_clocks clk] {*}$throughs]
  if { [llength $ends] == 0 } { error "rhotick: no $min_max path from clk at corner $corner" }
  return [lindex $ends 0]
}

proc rhotick_throughs { path_end } {
  set throughs {}
  foreach point [get_property $path_end points] {
    set pin [get_property $point pin]
    if { [$point edge] == "^" } { lappend throughs -rise_through $pin } else { lappend throughs -fall_through $pin }
  }
  return $throughs
}

foreach corner $::env(CORNERS) {
  puts $rpt "slack $corner setup [sta::worst_slack -max -corner $corner]\
    hold [sta::worst_slack -min -corner $corner]"
}

# The derates that the session holds, as write_sdc gives them.
write_sdc -no_timestamp $sdc_file
set derate_cmds {}
set f [open $sdc_file r]
foreach line [split [read $f] "\n"] {
  if { [string match "set_timing_derate*" $line] } {
    lappend derate_cmds $line
    puts $rpt "sdc $line"
  }
}
close $f
if { [llength $derate_cmds] == 0 } { puts $rpt "sdc none" }

# Worst paths with the derates, then the same paths without them.
foreach corner $::env(CORNERS) {
  foreach min_max {max min} {
    set pe [rhotick_worst_path $corner $min_max {}]
    set throughs($corner,$min_max) [rhotick_throughs $pe]
    set derated($corner,$min_max) [$pe data_arrival_time]
  }
}
unset_timing_derate
foreach corner $::env(CORNERS) {
  foreach min_max {max min} {
    set pe [rhotick_worst_path $corner $min_max $throughs($corner,$min_max)]
    set raw [$pe data_arrival_time]
    if { $raw <= 0.0 } { error "rhotick: $min_max path at $corner has no delay" }
    set ratio($min_max) [expr {$derated($corner,$min_max) / $raw}]
  }
  puts $rpt [format "derate %s late %.4f early %.4f" $corner \
    [expr {100.0 * ($ratio(max) - 1.0)}] [expr {100.0 * (1.0 - $ratio(min))}]]
}
foreach cmd $derate_cmds { eval $cmd }

close $rpt
puts "rhotick: wrote $rpt_file"
