* input_termination stand-in: pad capacitance and 50 ohm per side to vcc - 0.5 V

.subckt input_termination pad_p pad_n vcc vss
cpad_p pad_p vss 250f
cpad_n pad_n vss 250f
rterm_p pad_p vtcm 50
rterm_n pad_n vtcm 50
evtcm vtcm vss vcc vss 0.8
.ends input_termination
