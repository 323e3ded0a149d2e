* error_decimator stand-in: three behavioural CML flip-flops at 4, 2 and 1 GHz

.subckt error_decimator_latch d_p d_n ck_p ck_n q_p q_n vcc vss
* state is half the differential output, tracking while ck is high and regenerating while low
cstate state vss 5f
bstate vss state i={1.25m*(0.5+0.5*tanh((v(ck_p)-v(ck_n))/0.03))*(0.15*tanh((v(d_p)-v(d_n))/0.02)-v(state))
+ + 1.25m*(0.5-0.5*tanh((v(ck_p)-v(ck_n))/0.03))*(0.15*tanh(v(state)/0.01)-v(state))}
bdrive_p drive_p vss v={v(vcc)-0.15+v(state)}
bdrive_n drive_n vss v={v(vcc)-0.15-v(state)}
rout_p drive_p q_p 100
rout_n drive_n q_n 100
.ends error_decimator_latch

.subckt error_decimator d_p d_n clk4_p clk4_n clk2_p clk2_n clk1_p clk1_n q_p q_n vcc vss bias_tail
xlatch4_master d_p d_n clk4_n clk4_p m4_p m4_n vcc vss error_decimator_latch
xlatch4_slave m4_p m4_n clk4_p clk4_n e4_p e4_n vcc vss error_decimator_latch
xlatch2_master e4_p e4_n clk2_n clk2_p m2_p m2_n vcc vss error_decimator_latch
xlatch2_slave m2_p m2_n clk2_p clk2_n e2_p e2_n vcc vss error_decimator_latch
xlatch1_master e2_p e2_n clk1_n clk1_p m1_p m1_n vcc vss error_decimator_latch
xlatch1_slave m1_p m1_n clk1_p clk1_n q_p q_n vcc vss error_decimator_latch
.ends error_decimator
