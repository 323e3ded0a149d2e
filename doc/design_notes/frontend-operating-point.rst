CTLE bench operating point with the slicer bank as load
=======================================================

What failed
-----------

Two things stopped the ctle bench from finding its operating point once the slicer bank was
the load.

First, the 100 uA return of each output level shift was a bias_tail unit. With it, the
operating point failed at codes 1 and 14 at the typical corner (gmin and source stepping
both failed, then the transient start), and each failure cost about 40 s of CPU. Without the
slicer bank, or with the return as a resistor, every code converged.

Second, 11 of 16 codes at the slow corner, and code 0 at the fast corner, settled on a false
solution with the bias_tail line near -1e17 V and every tail off. The bias lines carry
nothing but gates, and the rsil strap between iref and bias_tail in bias_generator lets the
solver wander there. A start on bias_tail and iref alone cured the slow corner but not code 0
at fast, and even with a good start an AC run at that code once landed on the false solution
after a good operating point and DC sweep.

Fix
---

The level-shift return is now an rhigh resistor of 18.5 kohm to vss, which carries about
100 uA from the output at vcc - 0.5 V.

The rl and ctle benches start the solver with ``.nodeset v(bias_tail)=1.1 v(iref)=1.1
v(xbias.mirror_pmos)={vcc-1.2} v(bias_cmos)=0.6``, near the real levels at every corner. The
ctle bench solves a code again, up to twice, when its low-frequency gain is beyond 60 dB, and
both benches print no figure from a run whose bias_tail strays more than 0.3 V from 1.1 V.
All 16 codes now converge at all three corners under ``signoff sim``. Some runs still print
that dynamic gmin stepping failed before the next method succeeds, which costs time but not
accuracy. The strap in bias_generator is the root of the false solution and is better fixed
there.
