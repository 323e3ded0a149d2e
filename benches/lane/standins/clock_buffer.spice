* clock_buffer stand-in: 50 ohm per side termination and a limiting CML buffer

.subckt clock_buffer in_p in_n clk_p clk_n vcc vss bias_tail
rterm_p in_p center 50
rterm_n in_n center 50
ecenter center vss vcc vss 0.8
bdrive_p drive_p vss v={v(vcc)-0.15+0.15*tanh((v(in_p)-v(in_n))/0.05)}
bdrive_n drive_n vss v={v(vcc)-0.15-0.15*tanh((v(in_p)-v(in_n))/0.05)}
rout_p drive_p clk_p 100
rout_n drive_n clk_n 100
cout_p clk_p vss 20f
cout_n clk_n vss 20f
.ends clock_buffer
