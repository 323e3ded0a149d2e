# Word clock buffer
# A port buffer on word_clk would sit on the divider's net, and the tree builder then skips the
# whole word clock (CTS-0105). The word clock's registers get a buffer of their own instead,
# with the divider's feedback and the port left on the divider's net. The tree builder also
# skips a net behind a buffer that insert_buffer made (source type TIMING), so the buffer and
# its net are marked NETLIST.
set divider_net [get_nets word_clk]
set register_clocks {}
foreach pin [get_pins -of_objects $divider_net] {
    if {[get_property $pin direction] eq "input" && [get_property $pin is_register_clock]} {
        lappend register_clocks $pin
    }
}
if {![llength $register_clocks]} { error "word_clk reaches no register clock pin" }

insert_buffer -buffer_cell sg13g2_buf_8 -net $divider_net -load_pins $register_clocks \
    -buffer_name word_clock_buffer -net_name word_clock_tree
set buffer [get_cells word_clock_buffer*]
set_dont_touch $buffer

set block [ord::get_db_block]
set tree_net [get_nets -of_objects [get_pins -of_objects $buffer -filter "direction == output"]]
[$block findInst [get_full_name $buffer]] setSourceType NETLIST
[$block findNet [get_full_name $tree_net]] setSourceType NETLIST
puts "word clock buffer [get_full_name $buffer] drives [llength $register_clocks] register clock pins"

# word_clk moves onto the buffer's output
read_sdc $::env(RX_LOGIC_SDC)
