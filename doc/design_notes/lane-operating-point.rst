Lane operating point with every block on transistors
====================================================

What failed
-----------

The lane deck with all sixteen leaf blocks on transistors finds no operating point at
typical. Dynamic gmin stepping, true gmin stepping and source stepping fail in turn, and the
transient operating point stops with "timestep too small". A failing attempt costs 5 to 11
minutes of CPU, so the lane cannot run within its time at all.

Every part converges on its own, with the other blocks as stand-ins (``.op`` decks built by
lane.py's own deck writer, typical, schematic):

===============================================================  ==========================
Blocks on transistors, the rest as stand-ins                     Operating point
===============================================================  ==========================
termination, CTLE, bias                                          converges
clock_buffer, slicer_bank, bias                                  converges
dividers, demux ranks, error_decimator, bias                     converges
cml_to_cmos, clock_driver, tspc_flop, tspc_divider, bias         converges
front end, clock_buffer, slicer_bank, CMOS back end              converges
demux tree with the CMOS back end                                converges
front end, clock_buffer, slicer_bank, demux tree                 converges after true gmin
                                                                 stepping
the same with cml_to_cmos and clock_driver added                 fails
the same with everything but cml_to_cmos                         fails
all sixteen but clock_buffer                                     fails
all sixteen                                                      fails
===============================================================  ==========================

Cause
-----

Not found yet. At the operating point the transmitter holds zero differential and the clock
is static, so every data latch of the slicer bank and the tree sits at its balanced point,
and each converter behind them sits at its balanced, high-gain point too. The converged run
of the front end with the tree landed with divider_rank1's i outputs balanced as well. The
failure needs the real analog front (with or without the real clock buffer), the real tree
and the CMOS stages together. That agrees with the demux bench's own note, where one
converter on the tree was enough to lose the operating point.

What was tried
--------------

These aids were each tried on the whole lane and none of them gave an operating point:

#. ``.nodeset`` on iref, bias_tail and bias_cmos (this alone cures the front end with the
   slicer bank, and the lane keeps it).
#. ``.option gminsteps=100 srcsteps=100``, with and without ``rshunt=1e9``.
#. ``.option rshunt=1e7`` with the default stepping, run to the end (11 minutes).
#. ``.option itl1=2000`` and a direct Newton start with ``itl1=200``.
#. A ``.nodeset`` on every node, joined from the converged operating points of the partial
   decks, once as found and once with every data latch of the slicer bank and the tree set to
   a resolved 0.
#. The KLU solver (singular matrix at ``xrank3_even_aa.ck_n`` and inside the TSPC flops).
#. The bench clock starting high instead of low, so that the dividers' i latches are
   transparent while reset holds q.
#. A transient operating point over 30 ns from a full ``.ic``. It finished, but the HBT
   thermal nodes had not warmed and bias_tail sat at 0.55 V, so it was not a DC solution.

Where it stands
---------------

The lane runs with the analog slice on transistors (termination, CTLE, clock buffer, slicer
bank, dividers, demux ranks, error decimator and bias generator) and the CMOS back end
(cml_to_cmos, clock_driver, tspc_flop, tspc_divider) as stand-ins. That is not the
specification's transistor lane, so the lane figures in ``doc/lane.rst`` carry that caveat.
The next step is the converter's operating point at a balanced input inside a large deck.
