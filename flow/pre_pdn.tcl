# The grid's global connection skips an instance marked dont_touch, so the word clock buffer is
# released while its supply pins are connected and held again in post_pdn.tcl
unset_dont_touch [get_cells word_clock_buffer*]
