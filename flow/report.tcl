# figures of the routed block for the flow bench, in the final session with its SPEF and both corners
set figures [open $::env(REPORTS_DIR)/rx_logic_figures.txt w]

proc worst_end {corner delay args} {
  set ends [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 1 -sort_by_slack {*}$args]
  if {[llength $ends] == 0} {
    error "no $delay path at the $corner corner"
  }
  return [lindex $ends 0]
}

# launched on a rising edge at time zero, so the arrival less the launch clock's latency is the data path alone
proc data_delay {end} {
  expr {[$end data_arrival_time] - [$end source_clk_latency]}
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

# the derate in use, from the data delay of each corner's worst register-to-register paths with and without it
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
    lappend measured [list $corner $delay $launch [$end pin] [data_delay $end]]
  }
}
unset_timing_derate
foreach entry $measured {
  lassign $entry corner delay from to derated
  set plain [data_delay [worst_end $corner $delay -from $from -to $to]]
  puts $figures "derate $delay $corner [format %.3f [expr {100.0 * abs($derated / $plain - 1.0)}]]"
}
close $figures
