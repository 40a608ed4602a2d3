foreach name {STA_CORNER STA_LIBERTY STA_ODB STA_SPEF STA_SDC STA_REPORT} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "sta.tcl: $name is not set"
  }
}
set corner $::env(STA_CORNER)
set report $::env(STA_REPORT)

read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

switch $corner {
  slow { set check setup; set delay max }
  fast { set check hold; set delay min }
  default { error "sta.tcl: unknown corner $corner" }
}

set out [open $report w]
puts $out "corner $corner"
puts $out "liberty $::env(STA_LIBERTY)"
puts $out "section $check"
close $out
report_checks -path_delay $delay -group_path_count 10 -endpoint_path_count 1 -no_line_splits \
  -format full_clock_expanded -digits 4 >> $report
set out [open $report a]
puts $out "section worst $check"
close $out
report_worst_slack -$delay -digits 4 >> $report
set out [open $report a]
puts $out "end"
close $out
