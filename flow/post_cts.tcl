# Timing repair after the clock tree
# The port budgets count from the registers' mean clock arrival, which exists only once the
# tree is built, so the SDC is read again before the repair that the flow's own step skips.
set ::clock_tree_built 1
read_sdc $::env(RX_LOGIC_SDC)

estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
