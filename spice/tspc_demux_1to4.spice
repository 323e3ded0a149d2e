* tspc_demux_1to4: four-bit shift register at 1 GHz, loaded in parallel at 250 MHz

.subckt tspc_demux_1to4 d clk1 clk250 q0 q1 q2 q3 vdd vss

* shift register, newest bit in shift0
xshift0 d clk1 shift0 vdd vss tspc_flop
xshift1 shift0 clk1 shift1 vdd vss tspc_flop
xshift2 shift1 clk1 shift2 vdd vss tspc_flop
xshift3 shift2 clk1 shift3 vdd vss tspc_flop

* parallel load, q0 takes the earliest bit
xload0 shift3 clk250 q0 vdd vss tspc_flop
xload1 shift2 clk250 q1 vdd vss tspc_flop
xload2 shift1 clk250 q2 vdd vss tspc_flop
xload3 shift0 clk250 q3 vdd vss tspc_flop

.ends tspc_demux_1to4
