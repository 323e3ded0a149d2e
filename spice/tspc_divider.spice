* tspc_divider: divide by 4, a two-stage Johnson counter of TSPC flops

.subckt tspc_divider clk out vdd vss reset

* The reset is synchronous. It forces the first stage high, so clk must run for two cycles
* while reset is asserted, after which both stages are high and out is high.

* first stage, input nor(feedback, reset)
xfirst_in_p1 first_a feedback vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three in series, four times the NMOS
xfirst_in_p2 first_b reset first_a vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfirst_in_p3 first_x clk first_b vdd sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfirst_in_n1 first_x feedback vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as in tspc_flop
xfirst_in_n2 first_x reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfirst_pre first_y clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stages as in tspc_flop
xfirst_eval first_y first_x first_e vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfirst_eval_clock first_e clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfirst_latch_p first_z first_y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfirst_latch_clock first_z clk first_l vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfirst_latch_n first_l first_y vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfirst_out_p first_q first_z vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
+ as=0.408p ad=0.408p ps=3.08u pd=3.08u
xfirst_out_n first_q first_z vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u

* second stage
xsecond_in_p1 second_a first_q vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
+ as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsecond_in_p2 second_x clk second_a vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
+ as=0.51p ad=0.51p ps=3.68u pd=3.68u
xsecond_in_n second_x first_q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsecond_pre second_y clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsecond_eval second_y second_x second_e vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsecond_eval_clock second_e clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsecond_latch_p second_z second_y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsecond_latch_clock second_z clk second_l vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsecond_latch_n second_l second_y vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* feedback and output
xsecond_out_p second_q second_z vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
+ as=0.408p ad=0.408p ps=3.08u pd=3.08u $ buffers the dynamic node
xsecond_out_n second_q second_z vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u
xfeedback_p feedback second_q vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
+ as=0.408p ad=0.408p ps=3.08u pd=3.08u $ two gates in the first stage
xfeedback_n feedback second_q vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u
xout_p out feedback vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
+ as=0.816p ad=0.816p ps=5.48u pd=5.48u $ clock_driver input and 50 um of wire
xout_n out feedback vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends tspc_divider
