proc worst_end {corner delay args} {
  set ends [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 1 -sort_by_slack {*}$args]
  if {[llength $ends] == 0} {
    error "no $delay path at the $corner corner"
  }
  return [lindex $ends 0]
}

proc data_derate {scale} {
  foreach kind {-cell_delay -net_delay} {
    set_timing_derate $kind -early -data $scale
    set_timing_derate $kind -late -data $scale
  }
}

# the derate in use: the arrival at each corner's worst register paths as the SDC derates it, and again with
# the data derates at 1 and at 2, which leave the launch clock's latency as it was and scale the data delay alone.
# The data derates are left at 2 afterwards, so this comes last in a session.
proc write_derate {figures} {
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
}
