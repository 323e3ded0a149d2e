# Word clock buffer held again
set buffer [get_cells word_clock_buffer*]
set_dont_touch $buffer

foreach supply {VDD VSS} {
    set pin [[[ord::get_db_block] findInst [get_full_name $buffer]] findITerm $supply]
    if {[$pin getNet] eq "NULL"} { error "[get_full_name $buffer] has no $supply" }
}
