# rx_logic: clk250 from the TSPC divider and word_clk divided from it
source /opt/signoff/sdc.tcl

# TSPC output delays
# flow/tspc_delays.py writes them from the tspc bench's runs at slow and fast. A session that
# times one stdcell corner names it in TIMING_CORNER. The flow loads both corners at once,
# so it takes the longest delay at slow and the shortest at fast for every check.
source $::env(TSPC_DELAYS)
if {[info exists ::env(TIMING_CORNER)]} {
    set corner $::env(TIMING_CORNER)
    if {$corner ni {slow fast}} { error "TIMING_CORNER is $corner, not slow or fast" }
    set tspc_max $tspc_delay_ns($corner,max)
    set tspc_min $tspc_delay_ns($corner,min)
} else {
    set tspc_max $tspc_delay_ns(slow,max)
    set tspc_min $tspc_delay_ns(fast,min)
}

# Clocks
create_clock -name clk250 -period 4.0 [get_ports clk250]

# The tree builder stops at a generated clock on the divider's own output, so once
# flow/word_clock_buffer.tcl has put a buffer between the divider and the word clock's
# registers, word_clk is declared on that buffer's output. Before that it sits on the divider.
set word_buffer [get_cells -quiet word_clock_buffer*]
if {[llength $word_buffer] > 1} { error "more than one word clock buffer" }
if {[llength $word_buffer]} {
    set word_clock_pin [get_pins -of_objects $word_buffer -filter "direction == output"]
} else {
    set word_clock_pin [get_pins -of_objects [get_nets word_clk] -filter "direction == output"]
    if {![string match sg13g2_df* [get_property [get_cells -of_objects $word_clock_pin] ref_name]]} {
        error "word_clk is driven by [get_full_name $word_clock_pin], not by the divider's flop"
    }
}
create_generated_clock -name word_clk -source [get_ports clk250] -divide_by 2 $word_clock_pin

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# TSPC data and error inputs
# The TSPC stages launch them on the rising clk250 edge and the capture flops take them on the
# falling edge, so setup and hold each see half a cycle.
set tspc_inputs [get_ports {data_in[*] error_in[*]}]
set clk250_outside [at_mean_arrival clk250]
set_input_delay {*}$clk250_outside -max $tspc_max $tspc_inputs
set_input_delay {*}$clk250_outside -min $tspc_min $tspc_inputs

# APB port and word outputs
# pwdata[31:14] reach no register, since the registers hold bits 13:0 of the 32-bit bus, so
# their input delays constrain no path.
set word_outside [at_mean_arrival word_clk]
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay {*}$word_outside -max 2.0 $apb_inputs
set_input_delay {*}$word_outside -min 0.0 $apb_inputs

set word_outputs [get_ports {word[*] boost[*] threshold[*] state[*] prdata[*] pready pslverr}]
set_output_delay {*}$word_outside -max 2.0 $word_outputs
set_output_delay {*}$word_outside -min 0.0 $word_outputs

# Reset
# reset sets the synchronisers of both clock domains at once and they release it, so its
# assertion only needs a bound and no hold check.
set_max_delay 4.0 -ignore_clock_latency -from [get_ports reset]
set_false_path -hold -from [get_ports reset]
