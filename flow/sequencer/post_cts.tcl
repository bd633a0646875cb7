# After the clock tree: read the SDC again so that the port budgets count from the registers'
# mean clock arrival (signoff help timing), then repair setup and hold at both corners.
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
