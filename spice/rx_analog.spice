* rx_analog: receiver slice from the pads to the CMOS streams

.subckt rx_analog pad_p pad_n clk8_p clk8_n iref reset boost0 boost1 boost2 boost3
+ threshold0 threshold1 threshold2 threshold3 threshold4 threshold5
+ d0 d1 d2 d3 d4 d5 d6 d7
+ d8 d9 d10 d11 d12 d13 d14 d15
+ derr clk1g vcc vdd vss

* bias
xbias iref bias_tail bias_cmos vcc vdd vss bias_generator

* front end
xtermination pad_p pad_n vcc vss input_termination
xctle pad_p pad_n slin_p slin_n boost0 boost1 boost2 boost3 vcc vdd vss bias_tail ctle

* clock and slicers
xclock_buffer clk8_p clk8_n clk_p clk_n vcc vss bias_tail clock_buffer
xslicer slin_p slin_n clk_p clk_n even_p even_n odd_p odd_n error_p error_n
+ threshold0 threshold1 threshold2 threshold3 threshold4 threshold5 vcc vdd vss bias_tail slicer_bank

* demux tree
xdemux even_p even_n odd_p odd_n error_p error_n clk_p clk_n reset
+ s0_p s0_n s1_p s1_n s2_p s2_n s3_p s3_n s4_p s4_n s5_p s5_n s6_p s6_n s7_p s7_n
+ s8_p s8_n s9_p s9_n s10_p s10_n s11_p s11_n s12_p s12_n s13_p s13_n s14_p s14_n s15_p s15_n
+ e_p e_n c1_p c1_n vcc vdd vss bias_tail demux_tree

* converters
xconvert0 s0_p s0_n d0 vcc vdd vss bias_cmos cml_to_cmos
xconvert1 s1_p s1_n d1 vcc vdd vss bias_cmos cml_to_cmos
xconvert2 s2_p s2_n d2 vcc vdd vss bias_cmos cml_to_cmos
xconvert3 s3_p s3_n d3 vcc vdd vss bias_cmos cml_to_cmos
xconvert4 s4_p s4_n d4 vcc vdd vss bias_cmos cml_to_cmos
xconvert5 s5_p s5_n d5 vcc vdd vss bias_cmos cml_to_cmos
xconvert6 s6_p s6_n d6 vcc vdd vss bias_cmos cml_to_cmos
xconvert7 s7_p s7_n d7 vcc vdd vss bias_cmos cml_to_cmos
xconvert8 s8_p s8_n d8 vcc vdd vss bias_cmos cml_to_cmos
xconvert9 s9_p s9_n d9 vcc vdd vss bias_cmos cml_to_cmos
xconvert10 s10_p s10_n d10 vcc vdd vss bias_cmos cml_to_cmos
xconvert11 s11_p s11_n d11 vcc vdd vss bias_cmos cml_to_cmos
xconvert12 s12_p s12_n d12 vcc vdd vss bias_cmos cml_to_cmos
xconvert13 s13_p s13_n d13 vcc vdd vss bias_cmos cml_to_cmos
xconvert14 s14_p s14_n d14 vcc vdd vss bias_cmos cml_to_cmos
xconvert15 s15_p s15_n d15 vcc vdd vss bias_cmos cml_to_cmos
xconvert_error e_p e_n derr vcc vdd vss bias_cmos cml_to_cmos
xconvert_clock c1_p c1_n clk1g_cmos vcc vdd vss bias_cmos cml_to_cmos
xclock_driver clk1g_cmos clk1g vdd vss clock_driver

* wire loads
* pad nets out to the CTLE input: counted in input_termination
* clock buffer to the slicer bank and divider_rank1, 120 um
cwire_clk_p clk_p vss 24f
cwire_clk_n clk_n vss 24f
* slicer bank to the demux tree, 40 um
cwire_even_p even_p vss 8f
cwire_even_n even_n vss 8f
cwire_odd_p odd_p vss 8f
cwire_odd_n odd_n vss 8f
cwire_error_p error_p vss 8f
cwire_error_n error_n vss 8f
* streams to their converters, 30 um
cwire_s0_p s0_p vss 6f
cwire_s0_n s0_n vss 6f
cwire_s1_p s1_p vss 6f
cwire_s1_n s1_n vss 6f
cwire_s2_p s2_p vss 6f
cwire_s2_n s2_n vss 6f
cwire_s3_p s3_p vss 6f
cwire_s3_n s3_n vss 6f
cwire_s4_p s4_p vss 6f
cwire_s4_n s4_n vss 6f
cwire_s5_p s5_p vss 6f
cwire_s5_n s5_n vss 6f
cwire_s6_p s6_p vss 6f
cwire_s6_n s6_n vss 6f
cwire_s7_p s7_p vss 6f
cwire_s7_n s7_n vss 6f
cwire_s8_p s8_p vss 6f
cwire_s8_n s8_n vss 6f
cwire_s9_p s9_p vss 6f
cwire_s9_n s9_n vss 6f
cwire_s10_p s10_p vss 6f
cwire_s10_n s10_n vss 6f
cwire_s11_p s11_p vss 6f
cwire_s11_n s11_n vss 6f
cwire_s12_p s12_p vss 6f
cwire_s12_n s12_n vss 6f
cwire_s13_p s13_p vss 6f
cwire_s13_n s13_n vss 6f
cwire_s14_p s14_p vss 6f
cwire_s14_n s14_n vss 6f
cwire_s15_p s15_p vss 6f
cwire_s15_n s15_n vss 6f
cwire_e_p e_p vss 6f
cwire_e_n e_n vss 6f
* c1 to its converter, 30 um
cwire_c1_p c1_p vss 6f
cwire_c1_n c1_n vss 6f
* converters to their TSPC inputs, 40 um
cwire_d0 d0 vss 8f
cwire_d1 d1 vss 8f
cwire_d2 d2 vss 8f
cwire_d3 d3 vss 8f
cwire_d4 d4 vss 8f
cwire_d5 d5 vss 8f
cwire_d6 d6 vss 8f
cwire_d7 d7 vss 8f
cwire_d8 d8 vss 8f
cwire_d9 d9 vss 8f
cwire_d10 d10 vss 8f
cwire_d11 d11 vss 8f
cwire_d12 d12 vss 8f
cwire_d13 d13 vss 8f
cwire_d14 d14 vss 8f
cwire_d15 d15 vss 8f
cwire_derr derr vss 8f
* converter to the clock driver, 25 um
cwire_clk1g_cmos clk1g_cmos vss 5f
* bias lines across the slice, 600 um and 400 um
cwire_bias_tail bias_tail vss 120f
cwire_bias_cmos bias_cmos vss 80f
* reference and reset from the pins, 100 um and 300 um
cwire_iref iref vss 20f
cwire_reset reset vss 60f
* code lines to the CTLE and the slicer bank, 150 um
cwire_boost0 boost0 vss 30f
cwire_boost1 boost1 vss 30f
cwire_boost2 boost2 vss 30f
cwire_boost3 boost3 vss 30f
cwire_threshold0 threshold0 vss 30f
cwire_threshold1 threshold1 vss 30f
cwire_threshold2 threshold2 vss 30f
cwire_threshold3 threshold3 vss 30f
cwire_threshold4 threshold4 vss 30f
cwire_threshold5 threshold5 vss 30f
* The clk1g net itself (68 TSPC pins, 300 um) is loaded where the TSPC stages are placed.

.ends rx_analog
