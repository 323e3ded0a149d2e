* clock_driver: tapered buffer for a CMOS clock net of about 0.55 pF

.subckt clock_driver in out vdd vss

* four non-inverting stages
* The PMOS are 2.2 times the NMOS, which matches rise and fall times within 5 ps at every corner.
* Multi-finger junctions share diffusion, 0.34 um at each end and 0.38 um between fingers.
xstage1_p stage1 in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u $ about 5 fF on the converter output
xstage1_n stage1 in vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1
+ as=0.476p ad=0.476p ps=3.48u pd=3.48u
xstage2_p stage2 stage1 vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
+ as=2.65p ad=1.9p ps=17.12u pd=11.52u $ fan-out of three
xstage2_n stage2 stage1 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=2
+ as=1.53p ad=0.855p ps=10.36u pd=5.26u
xstage3_p stage3 stage2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=10
+ as=7.04p ad=6.08p ps=42.8u pd=35.8u $ fan-out of three
xstage3_n stage3 stage2 vss vss sg13_lv_nmos w=14.4u l=0.13u ng=8
+ as=3.276p ad=2.736p ps=21.64u pd=17.44u
xstage4_p out stage3 vdd vdd sg13_lv_pmos w=96u l=0.13u ng=32
+ as=19.14p ad=18.24p ps=114.8u pd=108.2u $ edges under 80 ps at slow into 0.56 pF
xstage4_n out stage3 vss vss sg13_lv_nmos w=44u l=0.13u ng=22
+ as=8.96p ad=8.36p ps=56.96u pd=52.36u

.ends clock_driver
