* slicer_bank: two data samplers and an error sampler with its threshold DAC

* HBT latch, transparent while ck_on is high. The default load is 375 ohm for 300 mV at
* 800 uA (rppd w=1u l=1.2u, 378 ohm typical). Latches that only drive the next latch run at
* 600 uA into 333 ohm (w=2u l=2.3u) for 200 mV, which keeps their hold pairs 0.1 V further
* from saturation.
.subckt slicer_bank_latch d_p d_n ck_on ck_off q_p q_n vcc vss bias_tail width=1u length=1.2u
+ units=8
xrload_p vcc q_p vss rppd w={width} l={length}
xrload_n vcc q_n vss rppd w={width} l={length}

* track pair
xqtrack_p q_n d_p track vss npn13G2 Nx=1
xqtrack_n q_p d_n track vss npn13G2 Nx=1

* A capacitor from each input to the output of its own side cancels the Cbc of that input's
* track device, which couples it to the other side. Without them the latch, opening on its last
* state, kicks the latch in front of it while that one is still deciding, which gave 3.6 mV of
* hysteresis. The kit's rules allow no cap_cmim under 1.14 um a side or 1.3 um2, and the
* smallest, 1.14 by 1.145 um, gives 2.14 fF at typical against the track device's 1.80 fF. An
* npn13G2 with its emitter on its base did the same job, but the kit's model of such a device
* finds no operating point without gmin stepping.
xcneutral_p d_p q_p cap_cmim w=1.14u l=1.145u
xcneutral_n d_n q_n cap_cmim w=1.14u l=1.145u

* hold pair
xqhold_p q_n q_p hold vss npn13G2 Nx=1
xqhold_n q_p q_n hold vss npn13G2 Nx=1

* clock pair, 800 uA when on, 283 GHz fT (tables/ft_npn13G2_nx1_25c.csv, 0.79 mA)
xqclock_on track ck_on tail vss npn13G2 Nx=1
xqclock_off hold ck_off tail vss npn13G2 Nx=1

* tail, 8 units by default, Vds about 0.5 V against 0.34 V vdsat (gmid_sg13_hv_nmos_l1u.csv)
xmtail tail bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2 m={units}
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
.ends slicer_bank_latch

* data sampler master latch
.subckt slicer_bank_front d_p d_n ck_on ck_off q_p q_n vcc vss bias_tail
* loads, 177 ohm for 195 mV at 1.1 mA, so the track phase forgets the last decision. With
* the drawn wiring (about 28 fF a side) the 250 ohm, 800 uA version still held the last bit
* when the new one crossed late in a 0.3 UI eye.
xrload_p vcc q_p vss rppd w=2u l=1.1u
xrload_n vcc q_n vss rppd w=2u l=1.1u

* track pair, 2 + 2 at 275 uA each, near peak fT (ft_npn13G2_nx1_25c.csv)
xqtrack_p1 q_n d_p track vss npn13G2 Nx=1
xqtrack_p2 q_n d_p track vss npn13G2 Nx=1
xqtrack_n1 q_p d_n track vss npn13G2 Nx=1
xqtrack_n2 q_p d_n track vss npn13G2 Nx=1

* neutralizing capacitors, one for each track device, as in slicer_bank_latch
xcneutral_p1 d_p q_p cap_cmim w=1.14u l=1.145u
xcneutral_p2 d_p q_p cap_cmim w=1.14u l=1.145u
xcneutral_n1 d_n q_n cap_cmim w=1.14u l=1.145u
xcneutral_n2 d_n q_n cap_cmim w=1.14u l=1.145u

* hold pair
xqhold_p q_n q_p hold vss npn13G2 Nx=1
xqhold_n q_p q_n hold vss npn13G2 Nx=1

* clock pair
xqclock_on track ck_on tail vss npn13G2 Nx=1
xqclock_off hold ck_off tail vss npn13G2 Nx=1

xmtail tail bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2 m=11
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
.ends slicer_bank_front

* Data preamplifier ahead of both masters. A master decides while its output is still only a
* few times the input, so its hold pair's Vbe mismatch reached the input almost undivided and
* gave offsets near 9 mV in some mismatch samples. The gain of about 3.8 here divides it.
* Each side is six separate npn13G2 because the kit draws emitter-area mismatch once per
* instance (10 % sigma), whatever Nx or m is set.
.subckt slicer_bank_amp in_p in_n out_p out_n vcc vss bias_tail
* loads, 99 ohm for 99 mV at 2 mA, so the gain stays near 3.8. The drawn d_p and d_n carry
* about 48 fF each, and at 177 ohm the masters still gave the bit before on short and late bits
* at the slow corner. Each load is two parts and the common-mode drop three, to keep every rppd
* head within its electromigration limit.
xrcommon vcc common vss rppd w=2u l=3.2u m=3
xrload_p common out_p vss rppd w=2u l=1.25u m=2
xrload_n common out_n vss rppd w=2u l=1.25u m=2

* input pair, 6 + 6 at 167 uA each, 137 GHz fT (ft_npn13G2_nx1_25c.csv)
xqin_p1 out_n in_p tail vss npn13G2 Nx=1
xqin_p2 out_n in_p tail vss npn13G2 Nx=1
xqin_p3 out_n in_p tail vss npn13G2 Nx=1
xqin_p4 out_n in_p tail vss npn13G2 Nx=1
xqin_p5 out_n in_p tail vss npn13G2 Nx=1
xqin_p6 out_n in_p tail vss npn13G2 Nx=1
xqin_n1 out_p in_n tail vss npn13G2 Nx=1
xqin_n2 out_p in_n tail vss npn13G2 Nx=1
xqin_n3 out_p in_n tail vss npn13G2 Nx=1
xqin_n4 out_p in_n tail vss npn13G2 Nx=1
xqin_n5 out_p in_n tail vss npn13G2 Nx=1
xqin_n6 out_p in_n tail vss npn13G2 Nx=1

* tail, 2 mA as ten double units, whose 10 um fingers keep the drawn tail under the input rows
xmtail tail bias_tail vss vss sg13_hv_nmos w=20u l=1u ng=2 m=10
+ as=6.8p ad=3.8p ps=41.36u pd=20.76u
.ends slicer_bank_amp

* Error preamplifier with the threshold DAC. The pair is degenerated so that it stays linear
* over the whole 400 mV threshold range, and the DAC steers current between its two loads.
.subckt slicer_bank_preamp in_p in_n a_p a_n threshold0 threshold1 threshold2 threshold3
+ threshold4 threshold5 vcc vdd vss bias_tail
* loads, common-mode drop puts a_p and a_n near vcc - 0.35 V
xrcommon vcc common vss rppd w=2u l=1.3u
xrload_p common a_p vss rppd w=1u l=2.06u
xrload_n common a_n vss rppd w=1u l=2.06u

* degenerated pair, split tails of 200 uA (150 GHz fT), linear to about 550 mV differential
xqin_p a_n in_p emit_p vss npn13G2 Nx=1
xqin_n a_p in_n emit_n vss npn13G2 Nx=1
xrdegen emit_p emit_n vss rppd w=1u l=9.4u
xmtail_p emit_p bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2 m=2
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmtail_n emit_n bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2 m=2
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u

* DAC reference, 100 uA mirrored into a bank of 46 units of about 2.2 uA. The units are long
* hv NMOS in moderate inversion (gm/ID near 16, gmid_sg13_hv_nmos_l1u.csv) for matching.
xmref_sink dac_pmos bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
* PMOS four units wide, so that their gate line sits high enough for the cascodes
xmref_diode dac_pmos dac_pmos vcc vcc sg13_hv_pmos w=10u l=1u ng=2 m=4
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmref_copy dac_gate dac_pmos vcc vcc sg13_hv_pmos w=10u l=1u ng=2 m=4
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmdac_diode dac_gate dac_gate src_ref vss sg13_hv_nmos w=1u l=2u m=46
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcdac_gate dac_gate vss cap_cmim w=10u l=10u

* Cascodes keep the DAC's drain capacitance off the preamplifier loads. Their bases share the
* PMOS mirror gate, about 1 V below vcc, which can put about 1.7 V across them at the fast
* corner, so they are npn13G2V. They carry only static DAC current.
xqcasc_p a_p dac_pmos sum_p vss npn13G2v Nx=1 le=1u
xqcasc_n a_n dac_pmos sum_n vss npn13G2v Nx=1 le=1u

* Each unit sits on a switch of proportional width, so every unit sees the same small drop, the
* reference bank included. The switches are hv because, with vcc up before vdd, the units'
* sources float up to about 1.5 V (1.7 V in the reference bank). With only vdd on their gates
* they need 2 um a unit to keep the drop near 8 mV at the slow corner (5 mV at typical). They
* stay below 0.5 V in operation, so the codes need no level shift.
xswref src_ref vdd vss vss sg13_hv_nmos w=2u l=0.45u m=46
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* fixed 63 units into a_p, so that code 0 is a 0 mV threshold
xmfixed sum_p dac_gate src_fixed vss sg13_hv_nmos w=1u l=2u m=63
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswfixed src_fixed vdd vss vss sg13_hv_nmos w=2u l=0.45u m=63
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* code inverters
xinv0 threshold0 code_n0 vdd vss slicer_bank_inverter
xinv1 threshold1 code_n1 vdd vss slicer_bank_inverter
xinv2 threshold2 code_n2 vdd vss slicer_bank_inverter
xinv3 threshold3 code_n3 vdd vss slicer_bank_inverter
xinv4 threshold4 code_n4 vdd vss slicer_bank_inverter
xinv5 threshold5 code_n5 vdd vss slicer_bank_inverter

* steered bits
xbit0 sum_p sum_n threshold0 code_n0 dac_gate vss slicer_bank_dac_unit
xbit1 sum_p sum_n threshold1 code_n1 dac_gate vss slicer_bank_dac_unit count=2
xbit2 sum_p sum_n threshold2 code_n2 dac_gate vss slicer_bank_dac_unit count=4
xbit3 sum_p sum_n threshold3 code_n3 dac_gate vss slicer_bank_dac_unit count=8
xbit4 sum_p sum_n threshold4 code_n4 dac_gate vss slicer_bank_dac_unit count=16
xbit5 sum_p sum_n threshold5 code_n5 dac_gate vss slicer_bank_dac_unit count=32
.ends slicer_bank_preamp

* one DAC unit into each side, one of them switched on
.subckt slicer_bank_dac_unit sum_p sum_n code code_n dac_gate vss count=1
xmunit_p sum_p dac_gate src_p vss sg13_hv_nmos w=1u l=2u m={count}
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswitch_p src_p code vss vss sg13_hv_nmos w=2u l=0.45u m={count}
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmunit_n sum_n dac_gate src_n vss sg13_hv_nmos w=1u l=2u m={count}
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswitch_n src_n code_n vss vss sg13_hv_nmos w=2u l=0.45u m={count}
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends slicer_bank_dac_unit

.subckt slicer_bank_inverter in out vdd vss
xmp out in vdd vdd sg13_lv_pmos w=1u l=0.13u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn out in vss vss sg13_lv_nmos w=0.5u l=0.13u
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends slicer_bank_inverter

.subckt slicer_bank in_p in_n clk_p clk_n even_p even_n odd_p odd_n error_p error_n threshold0
+ threshold1 threshold2 threshold3 threshold4 threshold5 vcc vdd vss bias_tail

* clock level shift
* One Vbe alone would leave the clock pairs at 0.35 V Vce under the track pairs, so a 1 kohm
* rppd adds 0.3 V at 300 uA. The cap_cmim across it (about 290 fF) passes the 8 GHz edges.
xqshift_p vcc clk_p follow_p vss npn13G2 Nx=1
xqshift_n vcc clk_n follow_n vss npn13G2 Nx=1
xrshift_p follow_p ck_p vss rppd w=1u l=3.6u
xrshift_n follow_n ck_n vss rppd w=1u l=3.6u
xcshift_p follow_p ck_p cap_cmim w=14u l=14u
xcshift_n follow_n ck_n cap_cmim w=14u l=14u
xmshift_p ck_p bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2 m=3
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
xmshift_n ck_n bias_tail vss vss sg13_hv_nmos w=10u l=1u ng=2 m=3
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u

* data preamplifier, to both masters
xamp in_p in_n d_p d_n vcc vss bias_tail slicer_bank_amp

* even sampler, takes its bit on the rising edge
xeven_master d_p d_n ck_n ck_p me_p me_n vcc vss bias_tail slicer_bank_front
xeven_slave me_p me_n ck_p ck_n even_p even_n vcc vss bias_tail slicer_bank_latch

* odd sampler, takes its bit on the falling edge and is retimed to the rising edge
xodd_master d_p d_n ck_p ck_n mo_p mo_n vcc vss bias_tail slicer_bank_front
xodd_slave mo_p mo_n ck_n ck_p so_p so_n vcc vss bias_tail slicer_bank_latch
+ width=2u length=2.3u units=6
xodd_retime so_p so_n ck_p ck_n odd_p odd_n vcc vss bias_tail slicer_bank_latch

* error sampler on the even phase
xpreamp in_p in_n a_p a_n threshold0 threshold1 threshold2 threshold3 threshold4 threshold5
+ vcc vdd vss bias_tail slicer_bank_preamp
xerror_master a_p a_n ck_n ck_p mr_p mr_n vcc vss bias_tail slicer_bank_latch
+ width=2u length=2.3u units=6
xerror_slave mr_p mr_n ck_p ck_n error_p error_n vcc vss bias_tail slicer_bank_latch
.ends slicer_bank
