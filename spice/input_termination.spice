* input_termination: pad, ESD and 50 ohm per side to a centre tap at vcc - 0.5 V

.subckt input_termination pad_p pad_n vcc vss

* pad
* The kit's bondpad model is empty, so the pad is a plain 200 fF parasitic per side.
cpad_p pad_p vss 200f
cpad_n pad_n vss 200f

* ESD
xesd_vdd_p vcc pad_p vss diodevdd_2kv
xesd_vss_p vcc pad_p vss diodevss_2kv
xesd_vdd_n vcc pad_n vss diodevdd_2kv
xesd_vss_n vcc pad_n vss diodevss_2kv

* termination
* 10 um wide so that the heads (3.5 ohm each) stay small against the 43 ohm body.
* 50.1 ohm at typical, 45.8 ohm at bcs and -25 C, 54.6 ohm at wcs and 85 C.
xterm_p pad_p vtcm vss rppd w=10u l=1.66u
xterm_n pad_n vtcm vss rppd w=10u l=1.66u

* centre tap
* A 3.75:15 kohm rppd divider gives 0.8 vcc, within 30 mV of vcc - 0.5 V at every corner,
* for 0.34 mW at typical and 0.41 mW at the fast corner.
xtap_top vcc vtcm vss rppd w=1u l=14.24u
xtap_bottom vtcm vss vss rppd w=1u l=57.77u
xtap_bypass vtcm vss cap_cmim w=30u l=30u

* wire loads
* pad to termination, about 30 um
cwire_pad_p pad_p vss 6f
cwire_pad_n pad_n vss 6f
* pad on to the CTLE input, about 60 um
cwire_ctle_p pad_p vss 12f
cwire_ctle_n pad_n vss 12f
* centre tap strap between the two resistors, about 40 um
cwire_vtcm vtcm vss 8f

.ends input_termination
