* tspc_divider: divide by 4, a two-stage Johnson counter of TSPC flops

.subckt tspc_divider clk out vdd vss reset

* The reset acts with clk stopped, as the slice holds clk low through reset. It pulls both
* stage outputs low through their dynamic nodes first_z and second_z, so out is low, and the
* first stage's input stays high while reset is asserted. After release out rises one divider
* delay after the second rising clk edge.

* reset inverter
xreset_p reset_b reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u $ four gates and 20 um of wire
xreset_n reset_b reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* first stage, input nand(feedback, reset_b)
xfirst_in_p1 first_a feedback vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
+ as=0.51p ad=0.51p ps=3.68u pd=3.68u $ either gate, then the clock device, as in tspc_flop
xfirst_in_p2 first_a reset_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
+ as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfirst_in_p3 first_x clk first_a vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
+ as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfirst_in_n1 first_x feedback first_n vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, twice tspc_flop's 0.5 um
xfirst_in_n2 first_n reset_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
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
xfirst_keep_p first_z first_q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper as in tspc_flop
xfirst_keep_n first_z first_q first_l vss sg13_lv_nmos w=0.15u l=0.5u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfirst_reset first_z reset_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 84 uA (gmid_sg13_lv_pmos_l0.13u, 1.2 V) overrides the keeper's 34 uA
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
xsecond_keep_p second_z second_q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsecond_keep_n second_z second_q second_l vss sg13_lv_nmos w=0.15u l=0.5u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsecond_reset second_z reset_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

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
