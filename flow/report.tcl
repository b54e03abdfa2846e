# figures of the routed block for the flow bench, in the final session with its SPEF and both corners
set figures [open $::env(REPORTS_DIR)/rx_logic_figures.txt w]

proc worst_end {corner delay args} {
  set ends [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 1 -sort_by_slack {*}$args]
  if {[llength $ends] == 0} {
    error "no $delay path at the $corner corner"
  }
  return [lindex $ends 0]
}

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

# the derate in use: the arrival at each corner's worst register paths as the SDC derates it, and again with
# the data derates at 1 and at 2, which leave the launch clock's latency as it was and scale the data delay alone
proc data_derate {scale} {
  foreach kind {-cell_delay -net_delay} {
    set_timing_derate $kind -early -data $scale
    set_timing_derate $kind -late -data $scale
  }
}

set registers [list -from [all_registers -rise_clock ck1g -clock_pins] -to [all_registers -data_pins]]
set measured {}
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set end [worst_end $corner $delay {*}$registers]
    set launch ""
    foreach pin [[$end path] pins] {
      if {[get_property $pin is_register_clock]} {
        set launch $pin
        break
      }
    }
    if {$launch == ""} {
      error "the worst $delay register path at the $corner corner has no launching clock pin"
    }
    lappend measured [list $corner $delay $launch [$end pin] [$end data_arrival_time]]
  }
}
set arrivals {}
foreach scale {1.0 2.0} {
  data_derate $scale
  foreach entry $measured {
    lassign $entry corner delay from to
    dict set arrivals $scale $corner $delay [[worst_end $corner $delay -from $from -to $to] data_arrival_time]
  }
}
foreach entry $measured {
  lassign $entry corner delay from to derated
  set plain [dict get $arrivals 1.0 $corner $delay]
  set doubled [dict get $arrivals 2.0 $corner $delay]
  if {$doubled <= $plain} {
    error "the worst $delay register path at the $corner corner has no data delay to derate"
  }
  puts $figures "derate $delay $corner [format %.3f [expr {100.0 * abs(($derated - $plain) / ($doubled - $plain))}]]"
}
close $figures
