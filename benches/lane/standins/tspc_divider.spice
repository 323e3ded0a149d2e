* tspc_divider stand-in: behavioural divide-by-4 Johnson counter on the falling clock edge

.subckt tspc_divider_latch d en q vdd vss
* transparent while en is high
cstate state vss 5f
bstate vss state i={1.25m*(0.5+0.5*tanh((v(en)-v(vdd)/2)/0.05))*(v(vdd)*(0.5+0.5*tanh((v(d)-v(vdd)/2)/0.05))-v(state))
+ + 1.25m*(0.5-0.5*tanh((v(en)-v(vdd)/2)/0.05))*(v(vdd)*(0.5+0.5*tanh((v(state)-v(vdd)/2)/0.03))-v(state))}
bdrive drive vss v={v(state)}
rout drive q 100
.ends tspc_divider_latch
.subckt tspc_divider_invert in out vdd vss
bdrive drive vss v={v(vdd)*(0.5-0.5*tanh((v(in)-v(vdd)/2)/0.05))}
rout drive out 100
cout out vss 2f
.ends tspc_divider_invert

.subckt tspc_divider clk out vdd vss reset
cin clk vss 8f
xclock_bar clk clock_bar vdd vss tspc_divider_invert

* first stage takes not second, or 1 under reset
bnext next vss v={v(vdd)*max(u(v(reset)-v(vdd)/2), 1-u(v(second)-v(vdd)/2))}
rnext next next_slow 1k
cnext next_slow vss 2f
xfirst_master next_slow clk first_master vdd vss tspc_divider_latch
xfirst_slave first_master clock_bar first vdd vss tspc_divider_latch
xsecond_master first clk second_master vdd vss tspc_divider_latch
xsecond_slave second_master clock_bar second vdd vss tspc_divider_latch
bdrive drive vss v={v(second)}
rout drive out 100
.ends tspc_divider
