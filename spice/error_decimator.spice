* error_decimator: keeps one error sample in 16 through flip-flops at 4, 2 and 1 GHz

* latches matched to demux_rank1..3, so each flop samples where the data cells do
.subckt error_decimator_latch4 d_p d_n ck_p ck_n q_p q_n vcc vss bias_tail
* loads, 750 ohm for 300 mV at 400 uA
xrload_p vcc q_p vss rppd w=1u l=2.65u
xrload_n vcc q_n vss rppd w=1u l=2.65u

xqtrack_p q_n d_p track vss npn13G2 Nx=1
xqtrack_n q_p d_n track vss npn13G2 Nx=1
xqhold_p q_n q_p hold vss npn13G2 Nx=1
xqhold_n q_p q_n hold vss npn13G2 Nx=1
xqclock_p track ck_p tail vss npn13G2 Nx=1
xqclock_n hold ck_n tail vss npn13G2 Nx=1

* tail, 4 units: 220 GHz fT (tables/ft_npn13G2_nx1_25c.csv)
xmtail tail bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2 m=4 ad=1.7p as=3.4p pd=10.7u ps=21.4u
.ends error_decimator_latch4

.subckt error_decimator_latch2 d_p d_n ck_p ck_n q_p q_n vcc vss bias_tail
* loads, 1.5 kohm for 300 mV at 200 uA
xrload_p vcc q_p vss rppd w=1u l=5.55u
xrload_n vcc q_n vss rppd w=1u l=5.55u

xqtrack_p q_n d_p track vss npn13G2 Nx=1
xqtrack_n q_p d_n track vss npn13G2 Nx=1
xqhold_p q_n q_p hold vss npn13G2 Nx=1
xqhold_n q_p q_n hold vss npn13G2 Nx=1
xqclock_p track ck_p tail vss npn13G2 Nx=1
xqclock_n hold ck_n tail vss npn13G2 Nx=1

* tail, 2 units: 155 GHz fT
xmtail tail bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2 m=2 ad=1.7p as=3.4p pd=10.7u ps=21.4u
.ends error_decimator_latch2

.subckt error_decimator_latch1 d_p d_n ck_p ck_n q_p q_n vcc vss bias_tail
* loads, 3 kohm for 300 mV at 100 uA
xrload_p vcc q_p vss rppd w=0.5u l=5.6u
xrload_n vcc q_n vss rppd w=0.5u l=5.6u

xqtrack_p q_n d_p track vss npn13G2 Nx=1
xqtrack_n q_p d_n track vss npn13G2 Nx=1
xqhold_p q_n q_p hold vss npn13G2 Nx=1
xqhold_n q_p q_n hold vss npn13G2 Nx=1
xqclock_p track ck_p tail vss npn13G2 Nx=1
xqclock_n hold ck_n tail vss npn13G2 Nx=1

* tail, one unit: 96 GHz fT
xmtail tail bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1 ad=1.7p as=3.4p pd=10.7u ps=21.4u
.ends error_decimator_latch1

.subckt error_decimator d_p d_n clk4_p clk4_n clk2_p clk2_n clk1_p clk1_n q_p q_n vcc vss bias_tail
* 4 GHz flop
xqshift4_p vcc clk4_p ck4_p vss npn13G2 Nx=1
xqshift4_n vcc clk4_n ck4_n vss npn13G2 Nx=1
xmshift4_p ck4_p bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1 ad=1.7p as=3.4p pd=10.7u ps=21.4u
xmshift4_n ck4_n bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1 ad=1.7p as=3.4p pd=10.7u ps=21.4u
xlatch4_master d_p d_n ck4_n ck4_p m4_p m4_n vcc vss bias_tail error_decimator_latch4
xlatch4_slave m4_p m4_n ck4_p ck4_n e4_p e4_n vcc vss bias_tail error_decimator_latch4

* 2 GHz flop
xqshift2_p vcc clk2_p ck2_p vss npn13G2 Nx=1
xqshift2_n vcc clk2_n ck2_n vss npn13G2 Nx=1
xmshift2_p ck2_p bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1 ad=1.7p as=3.4p pd=10.7u ps=21.4u
xmshift2_n ck2_n bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1 ad=1.7p as=3.4p pd=10.7u ps=21.4u
xlatch2_master e4_p e4_n ck2_n ck2_p m2_p m2_n vcc vss bias_tail error_decimator_latch2
xlatch2_slave m2_p m2_n ck2_p ck2_n e2_p e2_n vcc vss bias_tail error_decimator_latch2

* 1 GHz flop
* Two units in series give about 50 uA per follower, to keep the block inside 5 mW.
xqshift1_p vcc clk1_p ck1_p vss npn13G2 Nx=1
xqshift1_n vcc clk1_n ck1_n vss npn13G2 Nx=1
xmshift1_p ck1_p bias_tail stack1_p vss sg13_hv_nmos w=10u l=1u ng=2 m=1 ad=1.7p as=3.4p pd=10.7u ps=21.4u
xmshift1_lower_p stack1_p bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1 ad=1.7p as=3.4p pd=10.7u ps=21.4u
xmshift1_n ck1_n bias_tail stack1_n vss sg13_hv_nmos w=10u l=1u ng=2 m=1 ad=1.7p as=3.4p pd=10.7u ps=21.4u
xmshift1_lower_n stack1_n bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1 ad=1.7p as=3.4p pd=10.7u ps=21.4u
xlatch1_master e2_p e2_n ck1_n ck1_p m1_p m1_n vcc vss bias_tail error_decimator_latch1
xlatch1_slave m1_p m1_n ck1_p ck1_n q_p q_n vcc vss bias_tail error_decimator_latch1

* flop to flop (30 um)
cwire_e4_p e4_p vss 6f
cwire_e4_n e4_n vss 6f
cwire_e2_p e2_p vss 6f
cwire_e2_n e2_n vss 6f
.ends error_decimator
