# Final reports at each corner

# Report the worst slack and path of each corner on its own
# The stock report gives the worst over both corners, to two digits.
set corner_report $::env(REPORTS_DIR)/6_corners.rpt
close [open $corner_report w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set out [open $corner_report a]
    puts $out "\ncorner path: $corner $check"
    puts $out "worst slack $check [format %.4f [sta::worst_slack -scene $corner -$delay]]"
    close $out
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
      -fields {slew cap fanout} -digits 4 >> $corner_report
  }
}

# Report one register path of the REF domain at each corner and side, first as the
# flow timed it and then with the derate removed. Every cell and net delay of such a
# path, the clock tree's and the clock port's driver included, is derated, so the two
# arrivals differ by the derate alone. Six digits keep the ratio's rounding under
# 0.01%. The derate stays removed, so this runs after every other final report.
set derate_report $::env(REPORTS_DIR)/6_derate.rpt
set launch_pins  [all_registers -clock ref_clk -clock_pins]
set capture_pins [all_registers -clock ref_clk -data_pins]

# Pick the worst path at each corner and side
set picked {}
foreach corner $::env(CORNERS) {
  foreach {side delay} {late max early min} {
    set ends [find_timing_paths -path_delay $delay -scenes $corner \
      -from $launch_pins -to $capture_pins]
    if { [llength $ends] == 0 } {
      error "derate report: no register path of ref_clk at $corner"
    }
    set end [lindex $ends 0]
    set start_pin [get_full_name [get_property $end startpoint]]
    set end_pin [get_full_name [get_property $end endpoint]]
    lappend picked [list $corner $side $delay $start_pin $end_pin]
  }
}

# Write each path with and without the derate
proc write_derate_paths { file picked timing } {
  foreach pick $picked {
    lassign $pick corner side delay start_pin end_pin
    set out [open $file a]
    puts $out "\nderate path: $timing $corner $side"
    close $out
    report_checks -path_delay $delay -scenes $corner -from $start_pin -to $end_pin \
      -format full_clock_expanded -digits 6 >> $file
  }
}

close [open $derate_report w]
write_derate_paths $derate_report $picked derated
unset_timing_derate
write_derate_paths $derate_report $picked plain
