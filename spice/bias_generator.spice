* bias_generator: 100 uA reference into the bias_tail and bias_cmos gate lines

.subckt bias_generator iref bias_tail bias_cmos vcc vdd vss

* reference diode
* A tail unit takes the whole reference, so every unit on bias_tail copies 100 uA.
xref_diode iref iref vss vss sg13_hv_nmos w=10u l=1u ng=2
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 10 A/m, gm/ID 4.7 in the l=1u table

* pmos mirror
* Each line gets its own diode fed from this mirror, so no kit resistor joins the iref and
* bias_tail ports. A strap there let the operating point settle with bias_tail near -1e17 V.
xcopy_nmos mirror_pmos iref vss vss sg13_hv_nmos w=10u l=1u ng=2
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmirror_diode mirror_pmos mirror_pmos vcc vcc sg13_hv_pmos w=20u l=1u ng=2
+ as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 100 uA at about 1.2 V of Vsg
xmirror_tail bias_tail mirror_pmos vcc vcc sg13_hv_pmos w=80u l=1u ng=8
+ as=27.2p ad=15.2p ps=165.4u pd=83.0u $ 400 uA into four diode units
xmirror_cmos bias_cmos mirror_pmos vcc vcc sg13_hv_pmos w=40u l=1u ng=4
+ as=13.6p ad=7.6p ps=82.7u pd=41.5u $ 200 uA into two diode units

* bias_tail line
* About 15 pF of tail gates hang on this line. Four diode units at 400 uA give it 530 ohm
* (gm/ID 4.7), a quarter of one unit's 2.1 kohm, so it settles four times faster and a tail's
* kickback moves it four times less.
xtail_diode bias_tail bias_tail vss vss sg13_hv_nmos w=40u l=1u ng=8
+ as=13.6p ad=7.6p ps=85.4u pd=43.0u $ four tail units
xtail_bypass bias_tail vss cap_cmim w=30u l=30u $ 1.35 pF

* bias_cmos line
xcmos_diode bias_cmos bias_cmos vss vss sg13_lv_nmos w=4u l=0.5u ng=1 m=2
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two converter units, 25 A/m each
xcmos_bypass bias_cmos vss cap_cmim w=30u l=30u

* bias_tail start-up aid
* A pair compares bias_tail with iref, the same diode at the same current, and its mirror
* output feeds a diode-connected clamp whose source is bias_tail. The follower copies the clamp
* current twenty times into the line, so the aid is a current of a few mA that falls in
* proportion as the line nears iref and is off at DC. The clamp keeps the follower's gate one
* Vgs above the line, so the aid stops within a few millivolts instead of overshooting.
xtail_pair_tail pair_common iref vss vss sg13_hv_nmos w=20u l=1u ng=4
+ as=6.8p ad=3.8p ps=42.7u pd=21.5u $ two tail units, partly in triode below the pair
xtail_pair_ref pair_mirror iref pair_common vss sg13_hv_nmos w=20u l=0.5u ng=4
+ as=6.8p ad=3.8p ps=42.7u pd=21.5u $ 2.5 A/m, gm/ID near 9 for gain at the balance point
xtail_pair_line tail_kick bias_tail pair_common vss sg13_hv_nmos w=20u l=0.5u ng=4
+ as=6.8p ad=3.8p ps=42.7u pd=21.5u
xtail_load_diode pair_mirror pair_mirror vcc vcc sg13_hv_pmos w=12u l=1u ng=2
+ as=4.08p ad=2.28p ps=25.4u pd=12.8u
xtail_load_copy tail_kick pair_mirror vcc vcc sg13_hv_pmos w=12u l=1u ng=2
+ as=4.08p ad=2.28p ps=25.4u pd=12.8u
xtail_clamp tail_kick tail_kick bias_tail vss sg13_hv_nmos w=8u l=0.45u ng=2
+ as=2.72p ad=1.52p ps=17.4u pd=8.8u $ mirror input, shares the follower's source
xtail_aid vcc tail_kick bias_tail vss sg13_hv_nmos w=160u l=0.45u ng=32
+ as=54.4p ad=30.4p ps=341.4u pd=170.7u $ twenty clamps

* bias_cmos start-up aid
* While bias_cmos is low, the sense device lets cmos_kick rise and the follower from vdd charges
* the line. A sense unit at 100 uA outpulls its 60 uA load once the line is within a few percent
* of its level, which turns the follower off. The cascode keeps vcc off the lv sense device.
xcmos_sense_load cmos_kick mirror_pmos vcc vcc sg13_hv_pmos w=12u l=1u ng=2
+ as=4.08p ad=2.28p ps=25.4u pd=12.8u $ 60 uA
xcmos_cascode cmos_kick vdd cmos_sense vss sg13_hv_nmos w=40u l=0.45u ng=8
+ as=13.6p ad=7.6p ps=85.4u pd=43.0u $ wide, so the sense current is not starved at slow
xcmos_sense cmos_sense bias_cmos vss vss sg13_lv_nmos w=4u l=0.5u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one converter unit
xcmos_aid vdd cmos_kick bias_cmos vss sg13_hv_nmos w=4u l=0.45u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u $ the line cannot rise past vdd less a threshold

.ends bias_generator
