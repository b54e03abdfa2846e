# figures of the routed block for the flow bench, in the final session with its SPEF and both corners
source $::env(PROJECT_ROOT)/flow/timing.tcl
set figures [open $::env(REPORTS_DIR)/rx_logic_figures.txt w]

# worst slack of every check at each corner, recovery and removal included
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set end [worst_end $corner $delay]
    puts $figures "slack $check $corner [sta::format_time [$end slack] 3]"
  }
}

# cells and their area, physical-only cells left out
set block [ord::get_db_block]
set micron [[[ord::get_db] getTech] getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[regexp {^(FILLER|DECAP|TAPCELL)} [$master getName]]} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
puts $figures "cells $cells"
puts $figures "area_um2 [format %.2f $area]"

write_derate $figures
close $figures
