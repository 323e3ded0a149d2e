* Whole-slice load on each CMOS clock net, for the tspc and lane benches

* one tspc_flop clock pin: the tspc bench's largest charge per clock edge over vdd, at any corner, with margin
.param clock_pin_cap=6.7f
* about 300 um of clock wire at 0.2 fF per um, from the floorplan estimate
.param clock_wire_cap=60f
* rx_logic clock input, sg13g2_buf_16 pin A, the largest Liberty capacitance of the three stdcell corners
.param logic_clock_cap=18.4f
