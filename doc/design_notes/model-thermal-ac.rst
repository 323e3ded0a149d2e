Model: the HBTs' thermal node moves the wrong way in AC
=======================================================

What failed
-----------

The block runs hold the front end's AC gain at 1 kHz and the slope of its DC sweep through zero
to within 3 % of each other. In the first run at typical they disagreed at every code and
temperature, by 16 to 31 %. At 25 C and boost code 0 the AC gave 1.578 and the DC sweep 1.986
(schematic, a hand comparison of the block runs' AC and DC decks that the tree does not keep).

Cause
-----

ngspice's small-signal load of the kit's npn13G2 (VBIC with self-heating) drives the thermal
node with the opposite sign to its DC solution. One npn13G2 with a 200 ohm load and 100 ohm of
emitter degeneration at 25 C gives, for its base voltage:

===================  ===============  ============
Run                  Collector        Thermal node
===================  ===============  ============
DC sweep, slope      -1.318 V/V       +142 K/V
AC at 1 Hz           -1.066 V/V       -119 K/V
===================  ===============  ============

With the thermal node held at its operating-point value, AC and DC agree. The kit's thermal
time constant is about 5 ns (rth 3.26 kK/W and cth 1.6 pJ/K at Nx=4, similar at Nx=1), so the
error sits below about 100 MHz and is gone above a few hundred megahertz. In the front end it
moved the low-frequency gain by up to a quarter.

Fix
---

The block runs take an operating point at code 0 first and then hold every HBT's thermal node
at its rise in that operating point, with one voltage source on each node, for the AC, noise
and DC sweep runs. These are then one isothermal circuit, and the AC gain at 1 kHz and the DC
slope agree within 0.2 % (1.766 and 1.764 at 25 C and code 0, typical). The signal sees this
isothermal circuit above the thermal corner of about 30 MHz, and the lowest line of PRBS7 is at
126 MHz. The transients (offset, clock delay and aperture) keep the thermal nodes free,
because the transient load solves them like the DC one.

Benches that read AC results below about 100 MHz carry the same error. The ctle bench takes its
peaking over the gain at 1 MHz, and the rl bench sweeps from 10 MHz.
