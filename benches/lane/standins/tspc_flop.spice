* tspc_flop stand-in: behavioural rising-edge flip-flop

.subckt tspc_flop_latch d en q vdd vss
* transparent while en is high
cstate state vss 5f
bstate vss state i={1.25m*(0.5+0.5*tanh((v(en)-v(vdd)/2)/0.05))*(v(vdd)*(0.5+0.5*tanh((v(d)-v(vdd)/2)/0.05))-v(state))
+ + 1.25m*(0.5-0.5*tanh((v(en)-v(vdd)/2)/0.05))*(v(vdd)*(0.5+0.5*tanh((v(state)-v(vdd)/2)/0.03))-v(state))}
bdrive drive vss v={v(state)}
rout drive q 100
.ends tspc_flop_latch
.subckt tspc_flop_invert in out vdd vss
bdrive drive vss v={v(vdd)*(0.5-0.5*tanh((v(in)-v(vdd)/2)/0.05))}
rout drive out 100
cout out vss 2f
.ends tspc_flop_invert

.subckt tspc_flop d clk q vdd vss
cin_d d vss 2f
cin_clk clk vss 4f
xclock_bar clk clock_bar vdd vss tspc_flop_invert
xmaster d clock_bar middle vdd vss tspc_flop_latch
xslave middle clk q vdd vss tspc_flop_latch
.ends tspc_flop
