# The SDC again, now against the propagated tree, then the timing repair that the CTS step skipped
unset_dont_touch $::tx_wclk_source
set ::clock_tree_built 1
source $::env(TX_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
