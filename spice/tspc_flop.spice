* tspc_flop: rising-edge true-single-phase-clock flip-flop

.subckt tspc_flop d clk q vdd vss

* The clock devices are kept small, so that a clock pin stays under clock_pin_cap in
* benches/parts/clock_load.spice (the tspc bench measures it at every corner).

* input stage, transparent while clk is low
xinput_pull_up input_mid d vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
+ as=0.51p ad=0.51p ps=3.68u pd=3.68u $ series pair, so three times the NMOS
xinput_clock first clk input_mid vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clock pin
xinput_pull_down first d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u $ light load on d

* precharge stage, evaluates on clk high
xprecharge second clk vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
+ as=0.272p ad=0.272p ps=2.28u pd=2.28u $ clock pin, has the whole low phase
xevaluate second first evaluate_mid vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair sets the clock-to-q delay
xevaluate_clock evaluate_mid clk vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
+ as=0.272p ad=0.272p ps=2.28u pd=2.28u $ clock pin

* output latch stage
xlatch_pull_up third second vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u $ rising third in one stage
xlatch_clock third clk latch_mid vss sg13_lv_nmos w=0.7u l=0.13u ng=1
+ as=0.238p ad=0.238p ps=2.08u pd=2.08u $ clock pin
xlatch_pull_down latch_mid second vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair with the clock device

* keeper on third
* While clk is low, third sees only off devices, and the slice holds clk low through reset. The
* keeper turns third and the output inverter into a weak latch. Its NMOS returns through
* latch_pull_down, so it lets go as soon as second falls and never fights a rising third.
xkeep_p third q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 7 uA (gmid_sg13_lv_pmos_l0.5u, 1.2 V), a twentieth of the clocked pull-down
xkeep_n third q latch_mid vss sg13_lv_nmos w=0.15u l=0.5u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 34 uA (gmid_sg13_lv_nmos_l0.5u, 1.2 V), far above leakage

* output inverter
xout_p q third vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
+ as=0.408p ad=0.408p ps=3.08u pd=3.08u $ drives the next flop or about 100 um to the logic
xout_n q third vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
+ as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends tspc_flop
