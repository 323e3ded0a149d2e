Demux latch Vce below 0.6 V
===========================

What failed
-----------

The levels table asks every npn13G2 to keep Vce between 0.6 V and 1.6 V at every corner.
The demux latches do not. Hand runs of single cells (rank 1 and rank 3, schematic, 8 and
2 Gb/s PRBS7 from 50 ohm bench sources, bench clock, 25 fF per output) gave these least
Vce values, all on a track or hold transistor of an output latch:

=======  ===========  ===========  =================
Corner   demux_rank1  demux_rank3  Largest Vce, both
=======  ===========  ===========  =================
slow     0.27 V       0.20 V       1.07 V
typical  0.36 V       0.30 V       1.11 V
fast     0.43 V       0.38 V       1.15 V
=======  ===========  ===========  =================

The largest Vce is on the clock followers and stays inside the 1.6 V limit. The tail
devices keep at least 0.76 V, above the 0.4 V that a bias_tail unit needs.

Cause
-----

The inputs and outputs sit at vcc levels (high at vcc, 300 mV swing). A track transistor
whose base is at vcc and whose collector is the low output therefore has
Vce = Vbe - 0.3 V, and Vbe at 100 uA to 400 uA is only 0.72 V to 0.79 V at the slow corner
(0.77 V to 0.83 V at typical). The hold pair has the same problem, since its base and
collector are its own outputs. During a track-to-hold handover the collector dips a little
further, which gives the figures above. No choice of current or load inside the cell moves
this, because the offset is fixed by the interface levels. A full emitter-follower shift
would need a third Vbe in the stack, which leaves the tail about 0.2 V at the slow corner.

Fix
---

None inside the cell. The forward Vbc stays within 0.3 V in steady state and reaches about
0.5 V only for a few picoseconds, and every bench run reads the data correctly at all three
corners. Meeting the rule needs either lower CML levels between the demux ranks (for
example the high level at vcc - 0.3 V, as the clock buffer does internally) or a rule
written as Vbc at most 0.3 V in steady state, which is what the design review checked.
