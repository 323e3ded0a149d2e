Divider reset through a MOS follower
====================================

What failed
-----------

The first divider reset used an ``sg13_hv_nmos`` from ``q_p`` to the q latch tail, with its gate
at vcc while reset was high. The idea was that the tail current would flow through the switch
into ``q_p`` and the clock pair would be cut off. In the clocks bench at typical (schematic), the
tail node only rose to 0.87 V. With the source that high the body effect leaves the device at a
Vgs of about 1.6 V, so it works as a weak follower. The clock pair's bases reach 1.67 V, so the
clock pair kept part of the tail and the q outputs rested at only -0.23 V differential instead of
-0.3 V.

Fix
---

The switch is now an ``npn13G2v`` whose base is driven to vcc by the level shifter. Its emitter
sits about 0.8 V above the highest clock base, so the clock pair carries no current at all and q
rests at the full 0.31 V (tail node at 1.61 V, typical). The V device is needed because its
collector sees about two Vbe to the tail when it is off, 1.84 V at the fast corner, above the
npn13G2 rating. A second, always-off ``npn13G2v`` on the other q output keeps the two equally
loaded.

The device was later moved from ``q_p`` to ``q_n``, so that q rests at 1. The demux tree clocks
each divider from the q of the one above, and a divider whose input rests low during reset leaves
its i latch holding whatever the operating point gave it.

Later change
------------

The steering base no longer goes to vss, since that put up to 1.9 V of reverse bias on the
emitter-base junctions. ``clocking-steering-reverse-veb.rst`` gives the present design.
