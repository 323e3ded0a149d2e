* bias_generator: 100 uA reference into the bias_tail and bias_cmos gate lines

.subckt bias_generator iref bias_tail bias_cmos vcc vdd vss

* reference diode
* A tail unit takes the whole reference, so the copies below carry 100 uA each.
xref_diode iref iref vss vss sg13_hv_nmos w=10u l=1u ng=2
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u

* pmos mirror
* Each line gets its own diode fed from this mirror, so no kit resistor joins the iref and
* bias_tail ports. A strap there let the operating point settle with bias_tail near -1e17 V.
xcopy_nmos mirror_pmos iref vss vss sg13_hv_nmos w=10u l=1u ng=2
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmirror_diode mirror_pmos mirror_pmos vcc vcc sg13_hv_pmos w=20u l=1u ng=2
+ as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 100 uA at about 1.2 V of Vsg
xmirror_tail bias_tail mirror_pmos vcc vcc sg13_hv_pmos w=20u l=1u ng=2
+ as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmirror_cmos bias_cmos mirror_pmos vcc vcc sg13_hv_pmos w=20u l=1u ng=2
+ as=6.8p ad=3.8p ps=41.36u pd=20.76u

* bias_tail line
xtail_diode bias_tail bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u $ one tail unit, so every unit on the line copies 100 uA
xtail_bypass bias_tail vss cap_cmim w=30u l=30u $ 1.35 pF against the diode's 1 kohm

* bias_cmos line
xcmos_diode bias_cmos bias_cmos vss vss sg13_lv_nmos w=4u l=0.5u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcmos_bypass bias_cmos vss cap_cmim w=30u l=30u

.ends bias_generator
