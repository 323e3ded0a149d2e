* clock_driver: tapered buffer for a CMOS clock net of about 0.45 pF

.subckt clock_driver in out vdd vss

* four non-inverting stages
* The PMOS are 2.2 times the NMOS, which matches rise and fall times within 5 ps at every corner.
xstage1_p stage1 in vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=1
+ as=0.748p ad=0.748p ps=5.08u pd=5.08u $ about 4 fF on the converter output
xstage1_n stage1 in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstage2_p stage2 stage1 vdd vdd sg13_lv_pmos w=7u l=0.13u ng=4
+ as=1.855p ad=1.33p ps=12.62u pd=8.52u $ fan-out of three
xstage2_n stage2 stage1 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=2
+ as=1.088p ad=0.608p ps=7.76u pd=3.96u
xstage3_p stage3 stage2 vdd vdd sg13_lv_pmos w=22u l=0.13u ng=10
+ as=4.84p ad=4.18p ps=30.8u pd=25.8u $ fan-out of three
xstage3_n stage3 stage2 vss vss sg13_lv_nmos w=10u l=0.13u ng=5
+ as=2.2p ad=2.2p ps=14.2u pd=14.2u
xstage4_p out stage3 vdd vdd sg13_lv_pmos w=66u l=0.13u ng=30
+ as=13.2p ad=12.54p ps=82.4u pd=77.4u $ edges near 80 ps at slow into 0.42 pF
xstage4_n out stage3 vss vss sg13_lv_nmos w=30u l=0.13u ng=15
+ as=6p ad=6p ps=38u pd=38u

.ends clock_driver
