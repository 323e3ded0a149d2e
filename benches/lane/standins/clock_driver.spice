* clock_driver stand-in: behavioural non-inverting buffer with a 50 ohm output

.subckt clock_driver in out vdd vss
cin in vss 3f
bdrive drive vss v={v(vdd)*(0.5+0.5*tanh((v(in)-v(vdd)/2)/0.05))}
rout drive out 50
.ends clock_driver
