* demux_rank2: CML 1:2 demux cell for 4 Gb/s in, 2 GHz clock

* HBT latch, transparent while ck_p is high
.subckt demux_rank2_latch d_p d_n ck_p ck_n q_p q_n vcc vss bias_tail
* loads, 1.5 kohm for 300 mV at 200 uA
xrload_p vcc q_p vss rppd w=1u l=5.55u
xrload_n vcc q_n vss rppd w=1u l=5.55u

* track pair
xqtrack_p q_n d_p track vss npn13G2 Nx=1
xqtrack_n q_p d_n track vss npn13G2 Nx=1

* hold pair
xqhold_p q_n q_p hold vss npn13G2 Nx=1
xqhold_n q_p q_n hold vss npn13G2 Nx=1

* clock pair, one Vbe below the data
xqclock_p track ck_p tail vss npn13G2 Nx=1
xqclock_n hold ck_n tail vss npn13G2 Nx=1

* tail, 2 units: 1.7 mA/um2 and 155 GHz fT (tables/ft_npn13G2_nx1_25c.csv)
xmtail tail bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2 m=2 ad=1.7p as=3.4p pd=10.7u ps=21.4u
.ends demux_rank2_latch

.subckt demux_rank2 d_p d_n clk_p clk_n a_p a_n b_p b_n vcc vss bias_tail
* clock level shift
xqshift_p vcc clk_p ck_p vss npn13G2 Nx=1
xqshift_n vcc clk_n ck_n vss npn13G2 Nx=1
* sinks, 100 uA each
xmshift_p ck_p bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1 ad=1.7p as=3.4p pd=10.7u ps=21.4u
xmshift_n ck_n bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1 ad=1.7p as=3.4p pd=10.7u ps=21.4u
* shifted clock to five latches (40 um)
cwire_ck_p ck_p vss 8f
cwire_ck_n ck_n vss 8f

* later bit: master-slave
xlatch_b1 d_p d_n ck_n ck_p mb_p mb_n vcc vss bias_tail demux_rank2_latch
xlatch_b2 mb_p mb_n ck_p ck_n b_p b_n vcc vss bias_tail demux_rank2_latch

* earlier bit: master-slave-master
xlatch_a1 d_p d_n ck_p ck_n ma_p ma_n vcc vss bias_tail demux_rank2_latch
xlatch_a2 ma_p ma_n ck_n ck_p sa_p sa_n vcc vss bias_tail demux_rank2_latch
xlatch_a3 sa_p sa_n ck_p ck_n a_p a_n vcc vss bias_tail demux_rank2_latch

* latch to latch (25 um)
cwire_mb_p mb_p vss 5f
cwire_mb_n mb_n vss 5f
cwire_ma_p ma_p vss 5f
cwire_ma_n ma_n vss 5f
cwire_sa_p sa_p vss 5f
cwire_sa_n sa_n vss 5f
.ends demux_rank2
