* cml_to_cmos: CML at vcc levels to a rail-to-rail vdd signal

.subckt cml_to_cmos in_p in_n out vcc vdd vss bias_cmos

* vcc is not connected, because the dividers hang from the inputs to vss.

* level-shifting dividers
* rhigh takes each input down by 0.40, to a common mode of 0.89 V at slow and 0.99 V at fast.
* Both legs are the same material, so the ratio holds at every corner, and an input stuck at
* vcc still leaves the lv gates at 1.05 V. cap_cmim across each leg keeps the ratio flat above
* 1 GHz. The bottom cap is trimmed below the resistor ratio to allow for the pair's gate.
xtop_p in_p gate_p vss rhigh w=0.5u l=60u b=0 $ 177 kOhm, so at most 12 uA leaves the CML output
xbottom_p gate_p vss vss rhigh w=0.5u l=40u b=0 $ 118 kOhm for 0.40
xtop_n in_n gate_n vss rhigh w=0.5u l=60u b=0
xbottom_n gate_n vss vss rhigh w=0.5u l=40u b=0
xtop_cap_p in_p gate_p cap_cmim w=5u l=5u $ 37 fF
xbottom_cap_p gate_p vss cap_cmim w=5.6u l=5.6u $ 47 fF plus about 10 fF of gate
xtop_cap_n in_n gate_n cap_cmim w=5u l=5u
xbottom_cap_n gate_n vss cap_cmim w=5.6u l=5.6u

* input pair and mirror load
* The mirror diode sits on the in_n side, so the amplified node follows in_n and one inverter
* restores the polarity.
xpair_p amplified gate_p common vss sg13_lv_nmos w=8u l=0.13u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u $ wide for a low overdrive, so 240 mVppd steers the tail
xpair_n mirror gate_n common vss sg13_lv_nmos w=8u l=0.13u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtail common bias_cmos vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=3
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u $ three bias_cmos units, 300 uA
xload_diode mirror mirror vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 150 uA, mirror node near 0.46 V at typical
xload_out amplified mirror vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u

* output inverter
xinverter_p out amplified vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
+ as=0.816p ad=0.816p ps=5.48u pd=5.48u $ drives 50 um of wire and one input
xinverter_n out amplified vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
+ as=0.408p ad=0.408p ps=3.08u pd=3.08u

.ends cml_to_cmos
