* bias_generator: 100 uA reference into the bias_tail and bias_cmos gate lines

.subckt bias_generator iref bias_tail bias_cmos vcc vdd vss

* bias_tail reference
xtail_diode iref iref vss vss sg13_hv_nmos w=10u l=1u ng=2
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u $ the bias_tail unit, so every unit on the line copies iref
* The ports are separate nets, so a short rsil strap joins them. An rppd filter here made the
* operating point diverge at the slow and fast corners.
xtail_strap iref bias_tail vss rsil w=2u l=2u b=0
xtail_bypass bias_tail vss cap_cmim w=30u l=30u $ 1.35 pF against the diode's 1 kOhm

* bias_cmos chain
xcopy_nmos mirror_pmos bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u $ one tail unit, 100 uA
xmirror_diode mirror_pmos mirror_pmos vcc vcc sg13_hv_pmos w=20u l=1u ng=2
+ as=6.8p ad=3.8p ps=41.36u pd=20.76u $ long channel for a close 1:1 copy from vcc
xmirror_out bias_cmos mirror_pmos vcc vcc sg13_hv_pmos w=20u l=1u ng=2
+ as=6.8p ad=3.8p ps=41.36u pd=20.76u
xcmos_diode bias_cmos bias_cmos vss vss sg13_lv_nmos w=4u l=0.5u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u $ the bias_cmos unit
xcmos_bypass bias_cmos vss cap_cmim w=30u l=30u $ 1.35 pF, converter tails switch at 1 GHz

.ends bias_generator
