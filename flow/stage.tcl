# write_sdc leaves out set_timing_derate, so every stage reads the project's SDC again over the one that the
# previous stage wrote, with propagated clocks from the clock tree on
if {[regexp {^[456]_} [file tail $sdc_file]]} {
  set ::clock_tree_built 1
}
read_sdc $::env(RX_LOGIC_SDC)
source $::env(PLATFORM_DIR)/setRC.tcl
