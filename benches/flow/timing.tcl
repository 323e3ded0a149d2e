# The routed rx_logic at one stdcell corner, one Liberty loaded (benches/flow/flow.py)
set out $::env(TIMING_OUT)
file mkdir $out

# Design and parasitics
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(FLOW_ODB)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $out/rx_logic.spef
read_spef $out/rx_logic.spef

# The SDC sets port loads, which OpenSTA times wrongly until the parasitics are read again
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
read_spef $out/rx_logic.spef

# Checks
set paths {-group_path_count 1 -endpoint_path_count 1 -format full_clock_expanded -fields {slew cap} -digits 4}
report_checks -path_delay max {*}$paths > $out/setup.rpt
report_checks -path_delay min {*}$paths > $out/hold.rpt
report_worst_slack -max -digits 4 >> $out/setup.rpt
report_worst_slack -min -digits 4 >> $out/hold.rpt
check_setup -verbose > $out/check_setup.rpt

# For reading only: the TSPC inputs, the crossing into the word clock and the trees' latencies
set tspc_inputs [get_ports {data_in[*] error_in[*]}]
report_checks -from $tspc_inputs -path_delay max -digits 4 > $out/tspc_inputs.rpt
report_checks -from $tspc_inputs -path_delay min -digits 4 >> $out/tspc_inputs.rpt
report_checks -from [get_clocks clk250] -to [get_clocks word_clk] -path_delay max -digits 4 > $out/crossing.rpt
report_checks -from [get_clocks clk250] -to [get_clocks word_clk] -path_delay min -digits 4 >> $out/crossing.rpt
report_clock_latency -digits 4 > $out/clock_latency.rpt

# Cells and area, fillers aside, and cells with a supply pin left open
set block [ord::get_db_block]
set microns [$block getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
set unpowered 0
foreach instance [$block getInsts] {
    foreach pin [$instance getITerms] {
        if {[[$pin getMTerm] getSigType] in {POWER GROUND} && [$pin getNet] eq "NULL"} {
            incr unpowered
            break
        }
    }
    set master [$instance getMaster]
    if {[$master isFiller]} continue
    incr cells
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $microns / $microns}]
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $microns / $microns}]
set die [$block getDieArea]
set summary [open $out/design.txt w]
puts $summary "cells = $cells"
puts $summary "cell_area_um2 = [format %.1f $cell_area]"
puts $summary "core_area_um2 = [format %.1f $core_area]"
puts $summary "die_width_um = [format %.2f [expr {double([$die dx]) / $microns}]]"
puts $summary "die_height_um = [format %.2f [expr {double([$die dy]) / $microns}]]"
puts $summary "unpowered_cells = $unpowered"
close $summary
