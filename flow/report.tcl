# worst slack at each corner
set path $::env(REPORTS_DIR)/6_sequencer.rpt
set report [open $path w]
close $report
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set report [open $path a]
    puts $report "corner $corner $delay"
    close $report
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $path
  }
}

# signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
    continue
  }
  if {[$net getWire] == "NULL"} {
    incr unrouted
  }
}
set report [open $path a]
puts $report "unrouted nets $unrouted"
close $report
