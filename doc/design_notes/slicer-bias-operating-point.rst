Slicer: operating point with the bias generator
===============================================

What failed
-----------

With ``bias_generator`` in place of a bench diode, the offset deck found no operating point at
typical. Gmin stepping, source stepping and the transient start-up all failed, and the r3_cmc
model of the rsil strap between ``iref`` and ``bias_tail`` warned of currents and voltages far
beyond its limits on the way.

Cause
-----

The same deck with a plain diode-connected unit solved at once, and the bias generator solved
alone, so the search fails on the combination of the generator's strap and the slicer bank's
many tail gates on one high-impedance node, not on a fault in either circuit.

Fix
---

Both benches set ``.nodeset v(iref)=1.05 v(bias_tail)=1.05``, the values that the diode takes at
100 uA. The operating point then converges at once. Increasing ``itl1`` or adding ``rshunt`` did
not help.

The bias generator has since dropped its strap, and the decks now also solve without the
nodeset, after a failed dynamic gmin stepping. The nodeset stays, so the search starts near the
answer.
