Block runs: an operating point lost from a hinted start
=======================================================

What failed
-----------

In CI's fault check, the model bench's block runs stopped at the slow corner with the threshold
DAC fault applied. The clock delay and aperture deck at 85 C printed "The temperature limiting
function received NaN" before any stepping, then failed gmin stepping, source stepping and the
transient operating point, so the bench crashed and the fault counted as not caught.

Cause
-----

Every block-run deck carries ``.nodeset`` hints that start bias_tail, iref and bias_cmos near
their levels, because the solver can otherwise settle with bias_tail far off. The kit's OSDI
models limit no Newton step, and from the hinted start the first iteration took an npn13G2's
self-heating node to a NaN. The same deck was run by hand at slow and 85 C, operating point only:

==============================================  ===========
Deck                                            Result
==============================================  ===========
as run, fault applied                           NaN, failed
fault applied, no ``.nodeset`` lines            converged
fault applied, divider_rank1 removed            NaN, failed
fault applied, clock_buffer replaced by wires   converged
no fault                                        converged
==============================================  ===========

So the failure depends on where Newton starts and not on a fault of the fault-free circuit. The
halved DAC current only moves the first iterations.

Fix
---

``run_started`` in ``benches/model/block_runs.py`` runs a deck as before, and if ngspice reports
a failed operating point it runs the same deck once more without its ``.nodeset`` lines, so gmin
stepping starts from zero. A false bias solution would show as clocks or outputs that the
measurements refuse, so the retry is never silently accepted. A collapsed step in the transient
itself still goes to the tighter step limit, and the log of each block run names every retry.
