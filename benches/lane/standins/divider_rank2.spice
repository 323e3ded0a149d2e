* divider_rank2 stand-in: behavioural CML divide by 2 with quadrature outputs

.subckt divider_rank2_latch d_p d_n ck_p ck_n q_p q_n reset vcc vdd vss
* reset pulls the state low with the strength of the tracking path
cstate state vss 5f
bstate vss state i={1.25m*(0.5+0.5*tanh((v(ck_p)-v(ck_n))/0.03))*(0.15*tanh((v(d_p)-v(d_n))/0.02)-v(state))
+ + 1.25m*(0.5-0.5*tanh((v(ck_p)-v(ck_n))/0.03))*(0.15*tanh(v(state)/0.01)-v(state))
+ + 5m*(0.5+0.5*tanh((v(reset)-v(vdd)/2)/0.05))*(-0.15-v(state))}
bdrive_p drive_p vss v={v(vcc)-0.15+v(state)}
bdrive_n drive_n vss v={v(vcc)-0.15-v(state)}
rout_p drive_p q_p 100
rout_n drive_n q_n 100
.ends divider_rank2_latch

.subckt divider_rank2 in_p in_n i_p i_n q_p q_n reset vcc vdd vss bias_tail
* i is transparent while in is high and takes not q. q is transparent while in is low and
* takes i. Reset holds q at 0, so i rests at 1.
xlatch_i q_n q_p in_p in_n i_p i_n vss vcc vdd vss divider_rank2_latch
xlatch_q i_p i_n in_n in_p q_p q_n reset vcc vdd vss divider_rank2_latch
.ends divider_rank2
