Pad wire missing from the rl and ctle benches
=============================================

What failed
-----------

The rl bench gave 8.62 dB of return loss at the slow corner, but the lane's pads carry more
capacitance than that bench did. rx_analog loaded each pad net with 12 fF for the 60 um route
to the CTLE input, and the rl bench, which instantiates input_termination and the CTLE
without rx_analog, left it out. With the 12 fF in place the slow corner gives 8.33 dB
(``signoff sim signoff/quillane.toml rl --corner slow --out build/runs/rl_slow``, schematic), so
about half of the margin over the specification's 8 dB was not real.

The ctle bench left out the whole termination. It drove the CTLE from an ideal common mode at
vcc - 0.5 V through 25 ohm per side, while in the slice the pads sit at the centre tap. The
CTLE's base currents pull the tap about 15 mV lower at typical through its 3 kohm (operating
point of the bench's typical netlist in a hand deck that the tree does not keep, schematic).

Cause
-----

A wire that belongs to the pad net was placed in the hierarchy file instead of the leaf
block that owns the net, so every bench that stops below rx_analog lost it.

Fix
---

The 12 fF per side now sits in ``spice/input_termination.spice`` beside the 6 fF of the
pad-to-termination route, and rx_analog no longer carries it. The rl bench, the ctle bench
and the lane all get it from there.

The ctle bench now instantiates input_termination at the pads and drives them from a
floating port of 50 ohm per side, so the pads take their common mode from the centre tap as
they do behind the AC-coupled channel. Peaking is still measured from the pads to the CTLE
output. The DC sweep for Vce reads the share of the port that reaches the pads at 1 MHz and
scales the sweep to end at exactly 300 mV differential at every corner.

With the termination in the ctle bench, the operating point fell back from dynamic to true
gmin stepping at most codes, and a typical run took 4 min 23 s instead of about 2 min. The
pads and the centre tap hang on the 3 kohm tap divider while the port floats. A ``.nodeset`` of
vcc - 0.5 V on both pads and on the centre tap brought the typical run back to 1 min 56 s with the
same figures (the ctle bench at typical without and with the ``.nodeset``, on working forms of the bench
that the tree does not keep, schematic).

At the fast corner a single DC sweep from -300 to +300 mV needed true gmin stepping at
nearly every point, and the corner took about 16 min (a working form of the bench that the tree
does not keep). The bench now sweeps twice, out from zero to each end. On codes 0, 7 and 15 of the
fast corner's deck that took 89 s of CPU against 215 s for the single sweep, and the same at slow
(48 s each). We also tried ``.option itl2=200``. It halved one code at fast, but at slow every
failing point spent its 200 iterations before gmin stepping, so it was dropped.

The first form of the two sweeps set the stop at exactly three steps, and rounding dropped
the last point in 6 to 12 of the 32 sweeps per corner (a working form of the bench that the
tree does not keep), so those codes saw only 200 mV differential. The printed Vce did not move, but
the check was not what it said. The stop now lies 0.1 % past the last point, and a sweep whose pads
do not reach 300 mV differential withholds both Vce figures. A unit case with a termination that
compresses at large swing checks that.

The planted fault ``tests/faults/half_width_termination.patch`` still applies, and on a patched
copy it gives 6.87, 6.35 and 7.47 dB at typical, slow and fast (``signoff sim signoff/quillane.toml
rl --corner typical,slow,fast --out build/runs/rl_half_width_termination`` in that copy,
schematic), below 8 dB at every corner.

With the real centre tap the least Vce is 0.68 V at slow and the largest 1.23 V at fast
(``signoff sim signoff/quillane.toml rl ctle --corner typical,slow,fast --out build/runs/rl_ctle``
on the tree of 896307e, schematic). At typical, against the former bench (``signoff sim
signoff/quillane.toml ctle --corner typical --out build/runs/ctle_typical`` on the tree before
896307e), no code's peaking moved by more than 0.02 dB and the least Vce rose from 0.72 to 0.74 V.
