set filename $::env(REPORTS_DIR)/6_corners.rpt
close [open $filename w]

proc section { filename title } {
  set channel [open $filename a]
  puts $channel "\n=========================================================================="
  puts $channel $title
  puts $channel "--------------------------------------------------------------------------"
  close $channel
}

# worst slack of each path group at each corner
foreach corner $::env(CORNERS) {
  section $filename "$corner setup"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4 >> $filename
  section $filename "$corner hold"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4 >> $filename
}

# signal nets with two pins or more and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
    continue
  }
  if { [$net getWire] eq "NULL" } {
    incr unrouted
  }
}
section $filename "unrouted nets"
set channel [open $filename a]
puts $channel "unrouted nets $unrouted"
close $channel
