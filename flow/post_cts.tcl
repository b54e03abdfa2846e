set ::clock_tree_built 1
read_sdc $::env(RX_LOGIC_SDC)
repair_timing_helper
detailed_placement
