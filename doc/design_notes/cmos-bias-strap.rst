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
