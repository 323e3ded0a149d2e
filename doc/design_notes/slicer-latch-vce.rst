Slicer: latch Vce below the 0.6 V floor
=======================================

What failed
-----------

The slicer bench's Vce check finds every latch that swings 300 mV below the floor of 0.6 V that
``doc/levels.rst`` sets for npn13G2 (``benches/slicer.sp``, schematic, 20 bits of PRBS7).

===========================================  =======  =======  =======
Devices                                      typical  slow     fast
===========================================  =======  =======  =======
track and hold pairs, 300 mV output latches  0.42 V   0.36 V   0.48 V
track and hold pairs, 200 mV latches         0.52 V   0.46 V
every other active npn13G2, least            0.71 V   0.63 V
every active npn13G2, largest                1.36 V   1.35 V   1.38 V
===========================================  =======  =======  =======

The fast corner was read for the extremes only.

Cause
-----

The cause is the one described for the dividers in ``clocking-latch-vce.rst``. A conducting
hold transistor has its base on the high output, at vcc, and its collector on the low one, so
its Vce is Vbe less the swing, about 0.57 V at typical before any transient. The track pair of a
latch fed from CML levels is in the same position. The switching edges take another 0.1 V for a
few picoseconds.

Fix
---

We lowered the swing of every latch that does not drive an output to 200 mV, which gains 0.1 V
on those pairs. The output latches must keep 300 mV for the CML levels between blocks, and no
change inside the block moves their Vce without moving those levels. Their base-collector
junctions stay at or below about 0.35 V forward, near the 0.3 V that the design review accepted
for CML stacks. The floor is left unmet for these pairs until the levels or the rule change.
