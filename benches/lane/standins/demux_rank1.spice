* demux_rank1 stand-in: behavioural CML 1:2 demux cell

.subckt demux_rank1_latch d_p d_n ck_p ck_n q_p q_n vcc vss
* state is half the differential output, tracking while ck is high and regenerating while low
cstate state vss 5f
bstate vss state i={1.25m*(0.5+0.5*tanh((v(ck_p)-v(ck_n))/0.03))*(0.15*tanh((v(d_p)-v(d_n))/0.02)-v(state))
+ + 1.25m*(0.5-0.5*tanh((v(ck_p)-v(ck_n))/0.03))*(0.15*tanh(v(state)/0.01)-v(state))}
bdrive_p drive_p vss v={v(vcc)-0.15+v(state)}
bdrive_n drive_n vss v={v(vcc)-0.15-v(state)}
rout_p drive_p q_p 100
rout_n drive_n q_n 100
.ends demux_rank1_latch

.subckt demux_rank1 d_p d_n clk_p clk_n a_p a_n b_p b_n vcc vss bias_tail
* later bit, master-slave
xlatch_b1 d_p d_n clk_n clk_p mb_p mb_n vcc vss demux_rank1_latch
xlatch_b2 mb_p mb_n clk_p clk_n b_p b_n vcc vss demux_rank1_latch

* earlier bit, master-slave-master
xlatch_a1 d_p d_n clk_p clk_n ma_p ma_n vcc vss demux_rank1_latch
xlatch_a2 ma_p ma_n clk_n clk_p sa_p sa_n vcc vss demux_rank1_latch
xlatch_a3 sa_p sa_n clk_p clk_n a_p a_n vcc vss demux_rank1_latch
.ends demux_rank1
