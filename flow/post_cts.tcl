# Timing repair once the clock tree is built, with the SDC read again
set ::clock_tree_built 1
read_sdc $::env(BG_CAL_SDC)
repair_timing_helper
detailed_placement
