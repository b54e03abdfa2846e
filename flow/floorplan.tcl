# the derate of the floorplan's database, timed with the SDC that the placement stage reads after it
source $::env(SCRIPTS_DIR)/load.tcl
load_design 2_floorplan.odb 2_floorplan.sdc
source $::env(PROJECT_ROOT)/flow/timing.tcl

set figures [open $::env(REPORTS_DIR)/rx_logic_floorplan.txt w]
set cells [llength [[ord::get_db_block] getInsts]]
puts $figures "cells $cells"
write_derate $figures
close $figures
