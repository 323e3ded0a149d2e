* divider_rank1: CML divide by 2, 8 GHz in, 4 GHz quadrature out

.subckt divider_rank1 in_p in_n i_p i_n q_p q_n reset vcc vdd vss bias_tail

* clock emitter followers
xfollow_p vcc in_p clock_p vss npn13G2 Nx=1
xfollow_n vcc in_n clock_n vss npn13G2 Nx=1
* 0.3 mA per follower slews the four clock bases in under 10 ps
xsink_follow_p clock_p bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2 m=3 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xsink_follow_n clock_n bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2 m=3 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* 25 um to both latches
cwire_clock_p clock_p vss 5f
cwire_clock_n clock_n vss 5f

* i latch, transparent while in is high, takes not q
xlatch_i i_p i_n q_n q_p clock_p clock_n tail_i vcc vss divider_rank1_latch
* 1.2 mA for 300 mV on 250 ohm, where Nx=1 reaches 313 GHz (ft_npn13G2_nx1_25c.csv)
xsink_i tail_i bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2 m=12 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* q latch, transparent while in is low, takes i
xlatch_q q_p q_n i_p i_n clock_n clock_p tail_q vcc vss divider_rank1_latch
xsink_q tail_q bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2 m=12 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* latch outputs, 30 um each across the block
* Each phase is sized for divider_rank2, two demux_rank1 cells and the error decimator, one
* follower pair each, and 100 um of wire outside the block.
cwire_i_p i_p vss 6f
cwire_i_n i_n vss 6f
cwire_q_p q_p vss 6f
cwire_q_n q_n vss 6f

* reset
* While reset is high an npn13G2V takes the q latch tail into q_n, so q rests at 1 with
* normal CML levels and i settles at 0. The next divider must be clocked from q, so that its
* input rests high and its own i latch follows not q. After release q falls on the first
* falling input edge and i rises on the next rising one. The V device is used because its
* collector sees 2 Vbe to the tail when off.
xshift reset reset_high vcc vdd vss divider_rank1_level_shift
xsteer q_n reset_high steer_emitter vss npn13G2v Nx=1
* The latch load again, so the tail sits 0.3 V lower under reset and no base-emitter
* junction on it is reversed by much (BVEBO is 1.0 V at least).
xsteer_emitter steer_emitter tail_q vss rppd w=2u l=1.67u
* dummy on q_p, base at the steering base's run level, so both q outputs see the same load
xsteer_dummy q_p vdd tail_q vss npn13G2v Nx=1

.ends divider_rank1

* series-gated HBT latch
.subckt divider_rank1_latch out_p out_n d_p d_n clock_p clock_n tail vcc vss
* 250 ohm load
xload_p vcc out_p vss rppd w=2u l=1.67u
xload_n vcc out_n vss rppd w=2u l=1.67u

* sampling pair
xsample_p out_n d_p sample vss npn13G2 Nx=1
xsample_n out_p d_n sample vss npn13G2 Nx=1

* holding pair
xhold_p out_n out_p hold vss npn13G2 Nx=1
xhold_n out_p out_n hold vss npn13G2 Nx=1

* clock pair
xclock_p sample clock_p tail vss npn13G2 Nx=1
xclock_n hold clock_n tail vss npn13G2 Nx=1
.ends divider_rank1_latch

* reset from vdd to vcc levels
.subckt divider_rank1_level_shift in out vcc vdd vss
* strong first inverter, since the release delay sets which clock edge starts the chain
xinvert_p in_bar in vdd vdd sg13_lv_pmos w=8u l=0.13u as=1.44p ad=1.44p ps=16.36u pd=16.36u
xinvert_n in_bar in vss vss sg13_lv_nmos w=4u l=0.13u as=0.72p ad=0.72p ps=8.36u pd=8.36u

* Wide pull-downs against narrow pull-ups, since the inputs see only vdd at slow
* About 4.3 kohm into the wide gate, so that the fast reset fall does not kick latch_bar below
* vss through the gate-drain capacitance while nothing else holds it.
xpull_n_gate in in_slow vss rppd w=0.5u l=8u
xpull_n latch_bar in_slow vss vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xpull_p latch in_bar vss vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* The input cancels the kicks that in_bar gives the latch through the pull-down's gate-drain
* capacitance, above vcc at release and below vss when reset comes. It is larger here than in
* the other ranks, so the latch starts to fall before in_bar rises and rank 1 lets go of its
* tail in time for the first falling 8 GHz edge after release.
xcancel in latch cap_cmim w=4u l=4u
xlatch_n latch_bar latch vcc vcc sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
* latch_bar floats after release until the latch has fallen, while the latch and the steering
* base fall 2 V past it. This pulls it toward vdd from the moment in_bar rises, and is off in
* both rest states.
xrelease vdd in_bar latch_bar vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlatch_p latch latch_bar vcc vcc sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* output, vcc under reset and vdd after release
* The steering base must not follow the latch to vss, because its emitter runs near 0.8 V.
* The cap carries the fast fall at release from the latch node, and the transmission gate then
* holds the base at vdd. 41 fF is about twice the base node, so the base dips below vdd for
* a nanosecond or two before the gate pulls it back. Reset asserted while running lifts the base
* above vcc the same way for several nanoseconds.
xcouple latch out cap_cmim w=5.2u l=5.2u
xlower vdd latch out vcc sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlift vdd latch_bar out vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* a few uA of steering base current under reset
xraise out latch_bar vcc vcc sg13_hv_pmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u
.ends divider_rank1_level_shift
