bias_generator: rppd filter on bias_tail
========================================

The first cut of bias_generator joined the diode-connected reference (iref) to the bias_tail port
through an rppd resistor of about 2.4 kOhm, meant to form an RC filter with the cap_cmim bypass.

The operating point converged at typical, but at the slow and fast corners ngspice returned
bias_tail near -1e16 V, with the r3_cmc model warning that the resistor's internal voltage was
above its vmax. The resistor alone solves at both corners, so the divergence comes from the
operating-point search through the diode and the high-impedance gate line, not from the kit's
model itself.

We replaced the filter with a short rsil strap (2 um by 2 um) that only joins the two port nets.
The bypass cap_cmim on bias_tail still filters the line, since the diode's 1/gm of about 1 kOhm
works against its 1.35 pF. All three corners now solve, and a tail unit copies 99.7 to 100.0 uA
at a drain voltage of 1.0 V (bias bench run by hand, schematic).

The rsil strap then failed in the ctle bench, with the slicer bank as load: 11 of 16 codes at
the slow corner and code 0 at the fast corner settled with bias_tail near -1e17 V and every
tail off, with no ngspice error. We removed the strap. A pmos mirror now copies the reference
into a diode of its own on each line, so bias_tail is a diode's drain and no kit resistor sits
between the two ports. The ctle bench then solved every code at slow and fast (``signoff sim
... ctle`` at both corners, schematic), and a tail unit copies 96.4, 94.2 and 98.6 uA at 0.5 V
at typical, slow and fast (a hand deck of the bias generator, schematic). The generator draws
1.0 mW from vcc.
