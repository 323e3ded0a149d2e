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

Unit currents
-------------

The unit currents below are from a hand deck with one unit on each line, its drain held by a
voltage source, which the tree does not keep (schematic). They were taken with the first
generator, whose line levels lie within 6 mV of the present ones.

========  ===========  =====================  =====================  ===========  ======================
Corner    bias_tail    tail unit, Vds 0.4 V   tail unit, Vds 1.0 V   bias_cmos    cmos unit, 0.25 / 0.6 V
========  ===========  =====================  =====================  ===========  ======================
typical   1.054 V      92.8 uA                99.7 uA                0.555 V      89.7 / 103.0 uA
slow      1.114 V      91.3 uA                99.4 uA                0.607 V      86.1 / 100.1 uA
fast      0.995 V      93.9 uA                100.0 uA               0.508 V      92.7 / 106.2 uA
========  ===========  =====================  =====================  ===========  ======================

A unit copies the reference best near the diode's own drain voltage (about 1.05 V for bias_tail
and 0.55 V for bias_cmos). Away from it the unit's output conductance moves the current by up to
10 %, as the table shows. A block that needs a tail current to better than that should keep its
tail near those drain voltages.

Note that at the slow corner ngspice finds the operating point of bias_generator only after gmin
stepping, and in the tspc bench only after source stepping. Both converge to the values above.

At the crossed corners
----------------------

``make crossed`` on the tree of 3fa70aa (``doc/crossed_corners.rst``) found no operating point
in the tspc bench at slow_cold, in the slicer bench's code-32 threshold run at slow_cold and in
its DAC operating point at code 6 at slow_bcs, each with nan on every bias_generator node. The
decks that signoff wrote were then run by hand with nodesets added, an edit that the tree does
not keep (schematic, not judged by signoff).

The tspc deck at slow_cold, with the line ``.nodeset v(bias_tail)=1.1 v(iref)=1.1
v(xbias.mirror_pmos)={vcc-1.2} v(bias_cmos)=0.6`` of the ctle and rl benches added, solved at
once and gave 0 errors in 72 bits, capture margin 0.342, 2 clock edges to the first 250 MHz
edge, clock pin spare 1.08 fF and hold level 0.04 mV. Every TSPC row would be met.

The two slicer decks solved with the two further nodesets of the ctle bench. The threshold at
code 32 is then 201.9 mV at slow_cold, half the 400.4 mV of code 63, and the preamplifier output
at code 6 is -14.07 mV at slow_bcs, between the -11.73 and -16.42 mV of codes 5 and 7.
