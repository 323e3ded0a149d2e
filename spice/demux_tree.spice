* demux_tree: 2 + 4 + 8 CML demux cells, their dividers and the error decimator

.subckt demux_tree even_p even_n odd_p odd_n error_p error_n clk_p clk_n reset s0_p s0_n s1_p
+ s1_n s2_p s2_n s3_p s3_n s4_p s4_n s5_p s5_n s6_p s6_n s7_p s7_n s8_p s8_n s9_p s9_n s10_p
+ s10_n s11_p s11_n s12_p s12_n s13_p s13_n s14_p s14_n s15_p s15_n e_p e_n c1_p c1_n vcc vdd
+ vss bias_tail

* divider chain
* Each divider runs from the clock of the rank above it, and each rank takes its divider's q,
* whose edges fall half an input bit after the rank above releases its data.
xdivider1 clk_p clk_n i1_p i1_n q1_p q1_n reset vcc vdd vss bias_tail divider_rank1
xdivider2 q1_p q1_n i2_p i2_n q2_p q2_n reset vcc vdd vss bias_tail divider_rank2
* Rank 3's q leaves as c1 with p and n swapped. c1 rises about 355 ps after the streams change,
* which puts clk1 about 0.4 of a bit ahead of the next data edge at the TSPC flops. Taken from
* i3 it would land only 0.3 of a bit after the last one.
xdivider3 q2_p q2_n i3_p i3_n c1_n c1_p reset vcc vdd vss bias_tail divider_rank3

* rank 1, 4 GHz
xrank1_even even_p even_n q1_p q1_n r1_even_a_p r1_even_a_n r1_even_b_p r1_even_b_n vcc vss
+ bias_tail demux_rank1
xrank1_odd odd_p odd_n q1_p q1_n r1_odd_a_p r1_odd_a_n r1_odd_b_p r1_odd_b_n vcc vss
+ bias_tail demux_rank1

* rank 2, 2 GHz
xrank2_even_a r1_even_a_p r1_even_a_n q2_p q2_n r2_even_aa_p r2_even_aa_n r2_even_ab_p r2_even_ab_n vcc vss
+ bias_tail demux_rank2
xrank2_even_b r1_even_b_p r1_even_b_n q2_p q2_n r2_even_ba_p r2_even_ba_n r2_even_bb_p r2_even_bb_n vcc vss
+ bias_tail demux_rank2
xrank2_odd_a r1_odd_a_p r1_odd_a_n q2_p q2_n r2_odd_aa_p r2_odd_aa_n r2_odd_ab_p r2_odd_ab_n vcc vss
+ bias_tail demux_rank2
xrank2_odd_b r1_odd_b_p r1_odd_b_n q2_p q2_n r2_odd_ba_p r2_odd_ba_n r2_odd_bb_p r2_odd_bb_n vcc vss
+ bias_tail demux_rank2

* rank 3, 1 GHz, to the streams
xrank3_even_aa r2_even_aa_p r2_even_aa_n c1_n c1_p s0_p s0_n s8_p s8_n vcc vss
+ bias_tail demux_rank3
xrank3_even_ab r2_even_ab_p r2_even_ab_n c1_n c1_p s4_p s4_n s12_p s12_n vcc vss
+ bias_tail demux_rank3
xrank3_even_ba r2_even_ba_p r2_even_ba_n c1_n c1_p s2_p s2_n s10_p s10_n vcc vss
+ bias_tail demux_rank3
xrank3_even_bb r2_even_bb_p r2_even_bb_n c1_n c1_p s6_p s6_n s14_p s14_n vcc vss
+ bias_tail demux_rank3
xrank3_odd_aa r2_odd_aa_p r2_odd_aa_n c1_n c1_p s15_p s15_n s7_p s7_n vcc vss
+ bias_tail demux_rank3
xrank3_odd_ab r2_odd_ab_p r2_odd_ab_n c1_n c1_p s3_p s3_n s11_p s11_n vcc vss
+ bias_tail demux_rank3
xrank3_odd_ba r2_odd_ba_p r2_odd_ba_n c1_n c1_p s1_p s1_n s9_p s9_n vcc vss
+ bias_tail demux_rank3
xrank3_odd_bb r2_odd_bb_p r2_odd_bb_n c1_n c1_p s5_p s5_n s13_p s13_n vcc vss
+ bias_tail demux_rank3

* error, retimed alongside the even b-b-b path to s14
xdecimator error_p error_n q1_p q1_n q2_p q2_n c1_n c1_p e_p e_n vcc vss bias_tail
+ error_decimator

* q1 to rank 1, decimator and divider 2 (100 um)
cwire_q1_p q1_p vss 20f
cwire_q1_n q1_n vss 20f
* q2 to rank 2, decimator and divider 3 (150 um)
cwire_q2_p q2_p vss 30f
cwire_q2_n q2_n vss 30f
* rank 3 clock to eight cells, decimator and c1 (300 um)
cwire_c1_p c1_p vss 60f
cwire_c1_n c1_n vss 60f
* even input (30 um)
cwire_even_p even_p vss 6f
cwire_even_n even_n vss 6f
* odd input (30 um)
cwire_odd_p odd_p vss 6f
cwire_odd_n odd_n vss 6f
* error input (60 um)
cwire_error_p error_p vss 12f
cwire_error_n error_n vss 12f
* rank 1 to rank 2 (50 um)
cwire_r1_even_a_p r1_even_a_p vss 10f
cwire_r1_even_a_n r1_even_a_n vss 10f
cwire_r1_even_b_p r1_even_b_p vss 10f
cwire_r1_even_b_n r1_even_b_n vss 10f
cwire_r1_odd_a_p r1_odd_a_p vss 10f
cwire_r1_odd_a_n r1_odd_a_n vss 10f
cwire_r1_odd_b_p r1_odd_b_p vss 10f
cwire_r1_odd_b_n r1_odd_b_n vss 10f
* rank 2 to rank 3 (50 um)
cwire_r2_even_aa_p r2_even_aa_p vss 10f
cwire_r2_even_aa_n r2_even_aa_n vss 10f
cwire_r2_even_ab_p r2_even_ab_p vss 10f
cwire_r2_even_ab_n r2_even_ab_n vss 10f
cwire_r2_even_ba_p r2_even_ba_p vss 10f
cwire_r2_even_ba_n r2_even_ba_n vss 10f
cwire_r2_even_bb_p r2_even_bb_p vss 10f
cwire_r2_even_bb_n r2_even_bb_n vss 10f
cwire_r2_odd_aa_p r2_odd_aa_p vss 10f
cwire_r2_odd_aa_n r2_odd_aa_n vss 10f
cwire_r2_odd_ab_p r2_odd_ab_p vss 10f
cwire_r2_odd_ab_n r2_odd_ab_n vss 10f
cwire_r2_odd_ba_p r2_odd_ba_p vss 10f
cwire_r2_odd_ba_n r2_odd_ba_n vss 10f
cwire_r2_odd_bb_p r2_odd_bb_p vss 10f
cwire_r2_odd_bb_n r2_odd_bb_n vss 10f
.ends demux_tree
