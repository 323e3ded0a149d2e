* input_termination stand-in: pad capacitance and 50 ohm per side to vcc - 0.5 V
* The pad capacitance holds the pad, the ESD diodes and the 12 fF of pad wire.

.subckt input_termination pad_p pad_n vcc vss
cpad_p pad_p vss 262f
cpad_n pad_n vss 262f
rterm_p pad_p vtcm 50
rterm_n pad_n vtcm 50
evtcm vtcm vss vcc vss 0.8
.ends input_termination
