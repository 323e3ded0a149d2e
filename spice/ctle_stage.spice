* ctle_stage: HBT pair with switched emitter degeneration, one of two in the CTLE

.subckt ctle_stage in_p in_n out_p out_n boost0 boost1 boost2 boost3 vcc vdd vss bias_tail

* loads and common-mode drop
* 52 ohm carries 3.8 mA and the loads 1.9 mA each, so the collectors sit at vcc - 0.35 V.
* 80 ohm loads give about 0 dB through both stages at the top code and 144 mV per side when
* the pair is fully steered.
xload_cm vcc load_top vss rppd w=10u l=1.732u
xload_p load_top collector_p vss rppd w=4u l=0.963u
xload_n load_top collector_n vss rppd w=4u l=0.963u

* input pair
* Nx=4 holds the model's ohmic emitter resistance to 7.1 ohm (28 ohm at Nx=1). It adds to 1/gm,
* about 17 ohm at rest and 8 ohm fully steered, and the sum caps the top code's high-frequency
* gain. 1.8 mA is 0.46 mA per Nx at rest and 0.92 mA fully steered, below the fT peak of 2.5 mA
* per Nx. That gives 232 and 296 GHz against the peak's 346 GHz (tables/ft_npn13G2_nx4_25c.csv),
* ample for this stage.
xpair_p collector_n in_p emit_p vss npn13G2 Nx=4
xpair_n collector_p in_n emit_n vss npn13G2 Nx=4

* output level shift
* The output sits 0.15 V below the collectors (100 uA in 1.5 kohm), which buys that much Vce
* with input and output both at vcc - 0.5 V. The 1.35 pF bypass is 15 times the load.
* The return is rhigh to vss rather than a bias_tail unit, because a current sink on the
* output let the operating point fail with the slicer bank as load.
xshift_p collector_p out_p vss rppd w=1u l=5.53u
xshift_n collector_n out_n vss rppd w=1u l=5.53u
xshift_cap_p collector_p out_p cap_cmim w=30u l=30u
xshift_cap_n collector_n out_n cap_cmim w=30u l=30u
xshift_return_p out_p vss vss rhigh w=1u l=12.95u
xshift_return_n out_n vss vss rhigh w=1u l=12.95u

* tail sinks, 18 units or 1.8 mA per side
xtail_p emit_p bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2 m=18
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
xtail_n emit_n bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2 m=18
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u

* fixed degeneration
* 92 ohm and 384 fF set the top code, with its zero near 4.5 GHz. rsil rises 3100 ppm/K, so
* peaking grows with temperature as the channel loss does.
xdeg_fixed emit_p emit_n vss rsil w=2u l=25.12u
xdeg_cap emit_p emit_n cap_cmim w=16u l=16u

* switched branches
* Each unit is 2 x 200 ohm rsil with its switch in the middle, on the differential virtual
* ground, so the switch capacitance is not seen across the emitters. A switch of 26 um is
* 354 ohm at the slow corner and 118 ohm at the fast one. Bit n has 2^n units, and a set bit
* opens its branches.
xbranch0_p emit_p mid0_p vss rsil w=1u l=27.56u m=1
xswitch0 mid0_p gate0 mid0_n vss sg13_hv_nmos w=26u l=0.45u ng=4 m=1
+ as=6.89p ad=4.94p ps=41.12u pd=27.52u
xbranch0_n mid0_n emit_n vss rsil w=1u l=27.56u m=1

xbranch1_p emit_p mid1_p vss rsil w=1u l=27.56u m=2
xswitch1 mid1_p gate1 mid1_n vss sg13_hv_nmos w=26u l=0.45u ng=4 m=2
+ as=6.89p ad=4.94p ps=41.12u pd=27.52u
xbranch1_n mid1_n emit_n vss rsil w=1u l=27.56u m=2

xbranch2_p emit_p mid2_p vss rsil w=1u l=27.56u m=4
xswitch2 mid2_p gate2 mid2_n vss sg13_hv_nmos w=26u l=0.45u ng=4 m=4
+ as=6.89p ad=4.94p ps=41.12u pd=27.52u
xbranch2_n mid2_n emit_n vss rsil w=1u l=27.56u m=4

xbranch3_p emit_p mid3_p vss rsil w=1u l=27.56u m=8
xswitch3 mid3_p gate3 mid3_n vss sg13_hv_nmos w=26u l=0.45u ng=4 m=8
+ as=6.89p ad=4.94p ps=41.12u pd=27.52u
xbranch3_n mid3_n emit_n vss rsil w=1u l=27.56u m=8

* code level shifters
xshift0 boost0 gate0 vcc vdd vss ctle_stage_shifter
xshift1 boost1 gate1 vcc vdd vss ctle_stage_shifter
xshift2 boost2 gate2 vcc vdd vss ctle_stage_shifter
xshift3 boost3 gate3 vcc vdd vss ctle_stage_shifter

* wire loads
* emitter nets across the branch array, about 40 um
cwire_emit_p emit_p vss 8f
cwire_emit_n emit_n vss 8f
* collectors to the shift network, about 20 um
cwire_collector_p collector_p vss 4f
cwire_collector_n collector_n vss 4f
* switch gates, about 30 and 60 um
cwire_gate2 gate2 vss 6f
cwire_gate3 gate3 vss 12f
* bias line along the tail rows, about 40 um
cwire_bias_tail bias_tail vss 8f

.ends ctle_stage

* vdd code in, vcc gate out, high when the code bit is low
.subckt ctle_stage_shifter code gate vcc vdd vss
xinvert_p code_b code vdd vdd sg13_lv_pmos w=1u l=0.13u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinvert_n code_b code vss vss sg13_lv_nmos w=0.5u l=0.13u
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* The pull-downs see only vdd on their gates, so they are four times the width of the
* long cross-coupled pmos that they must overcome at the slow corner.
xpull_gate gate code vss vss sg13_hv_nmos w=2u l=0.45u
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpull_other other code_b vss vss sg13_hv_nmos w=2u l=0.45u
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlatch_gate gate other vcc vcc sg13_hv_pmos w=0.5u l=1u
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlatch_other other gate vcc vcc sg13_hv_pmos w=0.5u l=1u
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends ctle_stage_shifter
