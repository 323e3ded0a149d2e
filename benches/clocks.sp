clocks: clock buffer and divider chain from an 8 GHz bench clock

* supplies, one source per block for its power
vvcc_bench vcc 0 {vcc}
vvcc_buffer vcc_buffer 0 {vcc}
vvcc_rank1 vcc_rank1 0 {vcc}
vvcc_rank2 vcc_rank2 0 {vcc}
vvcc_rank3 vcc_rank3 0 {vcc}
vvdd_rank1 vdd_rank1 0 {vdd}
vvdd_rank2 vdd_rank2 0 {vdd}
vvdd_rank3 vdd_rank3 0 {vdd}

* bias
vvdd_bench vdd 0 {vdd}
iref vcc reference 100u
xbias reference bias_tail bias_cmos vcc vdd 0 bias_generator

* bench clock
* 8 GHz sine, 50 ohm per side, AC coupled. The buffer's own termination sets the input
* common mode. The sine starts at zero difference, so the coupling holds no charge.
vclock_p source_p 0 sin(0 0.25 8g 0 0 0)
vclock_n source_n 0 sin(0 -0.25 8g 0 0 0)
rsource_p source_p coupled_p 50
rsource_n source_n coupled_n 50
ccouple_p coupled_p in_p 10n
ccouple_n coupled_n in_n 10n

* reset, vdd level, crossing vdd/2 near 1.094 ns, 40 ps before a rising clock edge
* It is asserted again after the measured window and released 84 clock periods after the
* first release, because entering reset from the running state lifts the steering base the most.
vreset reset_source 0 pwl(0 {vdd} 1.057n {vdd} 1.097n 0 9.5n 0 9.54n {vdd} 11.557n {vdd} 11.597n 0)
rreset reset_source reset 200

* clock buffer
xbuffer in_p in_n clk_p clk_n vcc_buffer 0 bias_tail clock_buffer
* 60 um to the slicer bank and 60 um to divider_rank1
cwire_clk_p clk_p 0 24f
cwire_clk_n clk_n 0 24f
* slicer bank clock followers
xslicer_follower clk_p clk_n vcc bias_tail clocks_follower_pair

* divider chain, each rank clocks the next from q
xrank1 clk_p clk_n i1_p i1_n q1_p q1_n reset vcc_rank1 vdd_rank1 0 bias_tail divider_rank1
xrank2 q1_p q1_n i2_p i2_n q2_p q2_n reset vcc_rank2 vdd_rank2 0 bias_tail divider_rank2
xrank3 q2_p q2_n i3_p i3_n q3_p q3_n reset vcc_rank3 vdd_rank3 0 bias_tail divider_rank3

* rank1 loads
* 2 demux_rank1 cells and the error decimator on each phase, one more pair on i to match
* rank2 on q, and 100 um of wire on each net
xload1_i1 i1_p i1_n vcc bias_tail clocks_follower_pair
xload2_i1 i1_p i1_n vcc bias_tail clocks_follower_pair
xload3_i1 i1_p i1_n vcc bias_tail clocks_follower_pair
xload4_i1 i1_p i1_n vcc bias_tail clocks_follower_pair
xload1_q1 q1_p q1_n vcc bias_tail clocks_follower_pair
xload2_q1 q1_p q1_n vcc bias_tail clocks_follower_pair
xload3_q1 q1_p q1_n vcc bias_tail clocks_follower_pair
cwire_i1_p i1_p 0 20f
cwire_i1_n i1_n 0 20f
cwire_q1_p q1_p 0 20f
cwire_q1_n q1_n 0 20f

* rank2 loads
* 4 demux_rank2 cells and the error decimator on each phase, one more pair on i to match
* rank3 on q, and 150 um of wire on each net
xload1_i2 i2_p i2_n vcc bias_tail clocks_follower_pair
xload2_i2 i2_p i2_n vcc bias_tail clocks_follower_pair
xload3_i2 i2_p i2_n vcc bias_tail clocks_follower_pair
xload4_i2 i2_p i2_n vcc bias_tail clocks_follower_pair
xload5_i2 i2_p i2_n vcc bias_tail clocks_follower_pair
xload6_i2 i2_p i2_n vcc bias_tail clocks_follower_pair
xload1_q2 q2_p q2_n vcc bias_tail clocks_follower_pair
xload2_q2 q2_p q2_n vcc bias_tail clocks_follower_pair
xload3_q2 q2_p q2_n vcc bias_tail clocks_follower_pair
xload4_q2 q2_p q2_n vcc bias_tail clocks_follower_pair
xload5_q2 q2_p q2_n vcc bias_tail clocks_follower_pair
cwire_i2_p i2_p 0 30f
cwire_i2_n i2_n 0 30f
cwire_q2_p q2_p 0 30f
cwire_q2_n q2_n 0 30f

* rank3 loads
* 8 demux_rank3 cells, the error decimator and the converter on each phase, and 200 um of
* wire on each net
xload1_i3 i3_p i3_n vcc bias_tail clocks_follower_pair
xload2_i3 i3_p i3_n vcc bias_tail clocks_follower_pair
xload3_i3 i3_p i3_n vcc bias_tail clocks_follower_pair
xload4_i3 i3_p i3_n vcc bias_tail clocks_follower_pair
xload5_i3 i3_p i3_n vcc bias_tail clocks_follower_pair
xload6_i3 i3_p i3_n vcc bias_tail clocks_follower_pair
xload7_i3 i3_p i3_n vcc bias_tail clocks_follower_pair
xload8_i3 i3_p i3_n vcc bias_tail clocks_follower_pair
xload9_i3 i3_p i3_n vcc bias_tail clocks_follower_pair
xload10_i3 i3_p i3_n vcc bias_tail clocks_follower_pair
xload1_q3 q3_p q3_n vcc bias_tail clocks_follower_pair
xload2_q3 q3_p q3_n vcc bias_tail clocks_follower_pair
xload3_q3 q3_p q3_n vcc bias_tail clocks_follower_pair
xload4_q3 q3_p q3_n vcc bias_tail clocks_follower_pair
xload5_q3 q3_p q3_n vcc bias_tail clocks_follower_pair
xload6_q3 q3_p q3_n vcc bias_tail clocks_follower_pair
xload7_q3 q3_p q3_n vcc bias_tail clocks_follower_pair
xload8_q3 q3_p q3_n vcc bias_tail clocks_follower_pair
xload9_q3 q3_p q3_n vcc bias_tail clocks_follower_pair
xload10_q3 q3_p q3_n vcc bias_tail clocks_follower_pair
cwire_i3_p i3_p 0 40f
cwire_i3_n i3_n 0 40f
cwire_q3_p q3_p 0 40f
cwire_q3_n q3_n 0 40f

* clock input of one receiving cell
* A follower pair at 0.2 mA, with 10 fF standing in for the latch clock pair behind it.
.subckt clocks_follower_pair in_p in_n vcc bias_tail
xfollow_p vcc in_p out_p 0 npn13G2 Nx=1
xfollow_n vcc in_n out_n 0 npn13G2 Nx=1
xsink_p out_p bias_tail 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xsink_n out_n bias_tail 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
cclock_p out_p 0 10f
cclock_n out_n 0 10f
.ends clocks_follower_pair

* every vector as before, and the collector currents of the buffer and divider HBTs
.save all
.save @q.xbuffer.xpre_p.qnpn13g2[ic] @q.xbuffer.xpre_n.qnpn13g2[ic] @q.xbuffer.xout_p.qnpn13g2[ic]
+ @q.xbuffer.xout_n.qnpn13g2[ic] @q.xrank1.xfollow_p.qnpn13g2[ic] @q.xrank1.xfollow_n.qnpn13g2[ic]
+ @q.xrank1.xlatch_i.xsample_p.qnpn13g2[ic] @q.xrank1.xlatch_i.xsample_n.qnpn13g2[ic]
+ @q.xrank1.xlatch_i.xhold_p.qnpn13g2[ic] @q.xrank1.xlatch_i.xhold_n.qnpn13g2[ic]
+ @q.xrank1.xlatch_i.xclock_p.qnpn13g2[ic] @q.xrank1.xlatch_i.xclock_n.qnpn13g2[ic]
+ @q.xrank1.xlatch_q.xsample_p.qnpn13g2[ic] @q.xrank1.xlatch_q.xsample_n.qnpn13g2[ic]
+ @q.xrank1.xlatch_q.xhold_p.qnpn13g2[ic] @q.xrank1.xlatch_q.xhold_n.qnpn13g2[ic]
+ @q.xrank1.xlatch_q.xclock_p.qnpn13g2[ic] @q.xrank1.xlatch_q.xclock_n.qnpn13g2[ic]
+ @q.xrank1.xsteer.qnpn13g2v[ic] @q.xrank1.xsteer_dummy.qnpn13g2v[ic]
+ @q.xrank2.xfollow_p.qnpn13g2[ic] @q.xrank2.xfollow_n.qnpn13g2[ic]
+ @q.xrank2.xlatch_i.xsample_p.qnpn13g2[ic] @q.xrank2.xlatch_i.xsample_n.qnpn13g2[ic]
+ @q.xrank2.xlatch_i.xhold_p.qnpn13g2[ic] @q.xrank2.xlatch_i.xhold_n.qnpn13g2[ic]
+ @q.xrank2.xlatch_i.xclock_p.qnpn13g2[ic] @q.xrank2.xlatch_i.xclock_n.qnpn13g2[ic]
+ @q.xrank2.xlatch_q.xsample_p.qnpn13g2[ic] @q.xrank2.xlatch_q.xsample_n.qnpn13g2[ic]
+ @q.xrank2.xlatch_q.xhold_p.qnpn13g2[ic] @q.xrank2.xlatch_q.xhold_n.qnpn13g2[ic]
+ @q.xrank2.xlatch_q.xclock_p.qnpn13g2[ic] @q.xrank2.xlatch_q.xclock_n.qnpn13g2[ic]
+ @q.xrank2.xsteer.qnpn13g2v[ic] @q.xrank2.xsteer_dummy.qnpn13g2v[ic]
+ @q.xrank3.xfollow_p.qnpn13g2[ic] @q.xrank3.xfollow_n.qnpn13g2[ic]
+ @q.xrank3.xlatch_i.xsample_p.qnpn13g2[ic] @q.xrank3.xlatch_i.xsample_n.qnpn13g2[ic]
+ @q.xrank3.xlatch_i.xhold_p.qnpn13g2[ic] @q.xrank3.xlatch_i.xhold_n.qnpn13g2[ic]
+ @q.xrank3.xlatch_i.xclock_p.qnpn13g2[ic] @q.xrank3.xlatch_i.xclock_n.qnpn13g2[ic]
+ @q.xrank3.xlatch_q.xsample_p.qnpn13g2[ic] @q.xrank3.xlatch_q.xsample_n.qnpn13g2[ic]
+ @q.xrank3.xlatch_q.xhold_p.qnpn13g2[ic] @q.xrank3.xlatch_q.xhold_n.qnpn13g2[ic]
+ @q.xrank3.xlatch_q.xclock_p.qnpn13g2[ic] @q.xrank3.xlatch_q.xclock_n.qnpn13g2[ic]
+ @q.xrank3.xsteer.qnpn13g2v[ic] @q.xrank3.xsteer_dummy.qnpn13g2v[ic]

.control
tran 0.5p 12.5n 0
wrdata clocks.txt v(clk_p)-v(clk_n) v(i1_p)-v(i1_n) v(q1_p)-v(q1_n) v(i2_p)-v(i2_n) v(q2_p)-v(q2_n) v(i3_p)-v(i3_n) v(q3_p)-v(q3_n) v(reset) v(clk_p) v(i1_p) v(q1_p) v(i2_p) v(q2_p) v(i3_p) v(q3_p) v(vcc) v(vdd_rank1) i(vvcc_buffer) i(vvcc_rank1) i(vvcc_rank2) i(vvcc_rank3) i(vvdd_rank1) i(vvdd_rank2) i(vvdd_rank3)
shell python3 $ROOT/tools/clocking/clock_chain.py clocks.txt --start 5e-9 --stop 9e-9 --first-edge 2

* divider HBT junctions through reset and release
set wr_vecnames
set wr_singlescale
wrdata clocks_veb.txt v(clk_p) v(clk_n) v(vdd_rank1) v(vdd_rank2) v(vdd_rank3) v(i1_p) v(i1_n) v(q1_p) v(q1_n) v(i2_p) v(i2_n) v(q2_p) v(q2_n) v(i3_p) v(i3_n) v(q3_p) v(q3_n) v(xrank1.clock_p) v(xrank1.clock_n) v(xrank1.tail_i) v(xrank1.tail_q) v(xrank1.reset_high) v(xrank1.steer_emitter) v(xrank1.xlatch_i.sample) v(xrank1.xlatch_i.hold) v(xrank1.xlatch_q.sample) v(xrank1.xlatch_q.hold) v(xrank2.clock_p) v(xrank2.clock_n) v(xrank2.tail_i) v(xrank2.tail_q) v(xrank2.reset_high) v(xrank2.steer_emitter) v(xrank2.xlatch_i.sample) v(xrank2.xlatch_i.hold) v(xrank2.xlatch_q.sample) v(xrank2.xlatch_q.hold) v(xrank3.clock_p) v(xrank3.clock_n) v(xrank3.tail_i) v(xrank3.tail_q) v(xrank3.reset_high) v(xrank3.steer_emitter) v(xrank3.xlatch_i.sample) v(xrank3.xlatch_i.hold) v(xrank3.xlatch_q.sample) v(xrank3.xlatch_q.hold)
shell python3 $ROOT/tools/clocking/emitter_base.py clocks_veb.txt $ROOT/spice/divider_rank1.spice $ROOT/spice/divider_rank2.spice $ROOT/spice/divider_rank3.spice

* forward Vbc of the conducting buffer and divider HBTs over the whole run
write clocks_vbc.raw v(clk_n) v(clk_p) v(i1_n) v(i1_p) v(i2_n) v(i2_p) v(i3_n) v(i3_p) v(in_n)
+ v(in_p) v(q1_n) v(q1_p) v(q2_n) v(q2_p) v(q3_n) v(q3_p) v(vcc_rank1) v(vcc_rank2) v(vcc_rank3)
+ v(vdd_rank1) v(vdd_rank2) v(vdd_rank3) v(xbuffer.pre_n) v(xbuffer.pre_p) v(xrank1.clock_n)
+ v(xrank1.clock_p) v(xrank1.reset_high) v(xrank1.xlatch_i.hold) v(xrank1.xlatch_i.sample)
+ v(xrank1.xlatch_q.hold) v(xrank1.xlatch_q.sample) v(xrank2.clock_n) v(xrank2.clock_p)
+ v(xrank2.reset_high) v(xrank2.xlatch_i.hold) v(xrank2.xlatch_i.sample) v(xrank2.xlatch_q.hold)
+ v(xrank2.xlatch_q.sample) v(xrank3.clock_n) v(xrank3.clock_p) v(xrank3.reset_high)
+ v(xrank3.xlatch_i.hold) v(xrank3.xlatch_i.sample) v(xrank3.xlatch_q.hold)
+ v(xrank3.xlatch_q.sample) @q.xbuffer.xpre_p.qnpn13g2[ic] @q.xbuffer.xpre_n.qnpn13g2[ic]
+ @q.xbuffer.xout_p.qnpn13g2[ic] @q.xbuffer.xout_n.qnpn13g2[ic] @q.xrank1.xfollow_p.qnpn13g2[ic]
+ @q.xrank1.xfollow_n.qnpn13g2[ic] @q.xrank1.xlatch_i.xsample_p.qnpn13g2[ic]
+ @q.xrank1.xlatch_i.xsample_n.qnpn13g2[ic] @q.xrank1.xlatch_i.xhold_p.qnpn13g2[ic]
+ @q.xrank1.xlatch_i.xhold_n.qnpn13g2[ic] @q.xrank1.xlatch_i.xclock_p.qnpn13g2[ic]
+ @q.xrank1.xlatch_i.xclock_n.qnpn13g2[ic] @q.xrank1.xlatch_q.xsample_p.qnpn13g2[ic]
+ @q.xrank1.xlatch_q.xsample_n.qnpn13g2[ic] @q.xrank1.xlatch_q.xhold_p.qnpn13g2[ic]
+ @q.xrank1.xlatch_q.xhold_n.qnpn13g2[ic] @q.xrank1.xlatch_q.xclock_p.qnpn13g2[ic]
+ @q.xrank1.xlatch_q.xclock_n.qnpn13g2[ic] @q.xrank1.xsteer.qnpn13g2v[ic]
+ @q.xrank1.xsteer_dummy.qnpn13g2v[ic] @q.xrank2.xfollow_p.qnpn13g2[ic]
+ @q.xrank2.xfollow_n.qnpn13g2[ic] @q.xrank2.xlatch_i.xsample_p.qnpn13g2[ic]
+ @q.xrank2.xlatch_i.xsample_n.qnpn13g2[ic] @q.xrank2.xlatch_i.xhold_p.qnpn13g2[ic]
+ @q.xrank2.xlatch_i.xhold_n.qnpn13g2[ic] @q.xrank2.xlatch_i.xclock_p.qnpn13g2[ic]
+ @q.xrank2.xlatch_i.xclock_n.qnpn13g2[ic] @q.xrank2.xlatch_q.xsample_p.qnpn13g2[ic]
+ @q.xrank2.xlatch_q.xsample_n.qnpn13g2[ic] @q.xrank2.xlatch_q.xhold_p.qnpn13g2[ic]
+ @q.xrank2.xlatch_q.xhold_n.qnpn13g2[ic] @q.xrank2.xlatch_q.xclock_p.qnpn13g2[ic]
+ @q.xrank2.xlatch_q.xclock_n.qnpn13g2[ic] @q.xrank2.xsteer.qnpn13g2v[ic]
+ @q.xrank2.xsteer_dummy.qnpn13g2v[ic] @q.xrank3.xfollow_p.qnpn13g2[ic]
+ @q.xrank3.xfollow_n.qnpn13g2[ic] @q.xrank3.xlatch_i.xsample_p.qnpn13g2[ic]
+ @q.xrank3.xlatch_i.xsample_n.qnpn13g2[ic] @q.xrank3.xlatch_i.xhold_p.qnpn13g2[ic]
+ @q.xrank3.xlatch_i.xhold_n.qnpn13g2[ic] @q.xrank3.xlatch_i.xclock_p.qnpn13g2[ic]
+ @q.xrank3.xlatch_i.xclock_n.qnpn13g2[ic] @q.xrank3.xlatch_q.xsample_p.qnpn13g2[ic]
+ @q.xrank3.xlatch_q.xsample_n.qnpn13g2[ic] @q.xrank3.xlatch_q.xhold_p.qnpn13g2[ic]
+ @q.xrank3.xlatch_q.xhold_n.qnpn13g2[ic] @q.xrank3.xlatch_q.xclock_p.qnpn13g2[ic]
+ @q.xrank3.xlatch_q.xclock_n.qnpn13g2[ic] @q.xrank3.xsteer.qnpn13g2v[ic]
+ @q.xrank3.xsteer_dummy.qnpn13g2v[ic]
shell python3 $ROOT/tools/clocking/base_collector.py check clocks_vbc.raw --deck
+ $ROOT/benches/clocks.sp --instance xbuffer --instance xrank1 --instance xrank2 --instance xrank3
+ $ROOT/spice/clock_buffer.spice $ROOT/spice/divider_rank1.spice $ROOT/spice/divider_rank2.spice
+ $ROOT/spice/divider_rank3.spice
.endc

.end
