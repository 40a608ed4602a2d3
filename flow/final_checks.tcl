foreach name {CHECK_ODB CHECK_REPORT} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "final_checks.tcl: $name is not set"
  }
}
set report $::env(CHECK_REPORT)
set violations $report.drc

read_db $::env(CHECK_ODB)
set block [ord::get_db_block]

# the router's own count stops before the fill cells go in, so the final layout is checked again
drt::check_drc -output_file $violations
set category [$block findMarkerCategory DRC]
if { $category eq "NULL" || $category eq "" } {
  error "final_checks.tcl: check_drc left no marker category"
}
set markers [$category getMarkerCount]

set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master getType] eq "CORE_SPACER" } {
    continue
  }
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set microns [$block getDbUnitsPerMicron]
set area [expr {$area / double($microns * $microns)}]

set out [open $report w]
puts $out "section drc"
set in [open $violations r]
puts -nonewline $out [read $in]
close $in
puts $out "markers $markers"
puts $out "section logic"
puts $out "cells $cells"
puts $out [format "area_um2 %.3f" $area]
puts $out "end"
close $out
