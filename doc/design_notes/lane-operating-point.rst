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

Second round
------------

A second round ran the whole lane deck at typical as an operating point only (``.tran 1p 3p``,
schematic), changing one thing at a time. Every one of these failed in the same way, with
dynamic and true gmin stepping, source stepping and the transient start all failing:

#. The bias_generator without its rsil strap (a pmos mirror feeds each line), in every run
   below.
#. vdd ramped from 0 V after the operating point, so that every CMOS stage is unpowered while
   the operating point is found (with and without HBT self-heating, ``selft=0``).
#. ``.ic`` (not uic) on the outputs of all 87 CML latches, resolved to vcc and vcc - 0.3 V,
   with and without ``.ic`` on iref, bias_tail and bias_cmos.
#. ``.option rshunt=1e8``, ``rshunt=1e9``, ``gmin=1e-10``, and ``vntol=1e-4 abstol=1e-10``.
#. The converters' rhigh dividers as plain resistors (an experiment, not a design).
#. The transmitter and channel taken out, the TSPC stages taken out, reset held low, the bench
   clock held at its common mode, and the clock started high.
#. ngspice's transient operating point alone (``optran 0 0 0 5p 40n 20n``, with its supply
   ramp), with the transmitter's common mode at vcc - 0.5 V so that the coupling holds no
   charge. It stops at the first time point, naming the first CTLE pair.
#. The slicer bank's neutralizing junctions taken out.

A smaller deck shows the same thing and solves in a minute or two: the slicer bank driven
from a balanced source at vcc - 0.5 V, the demux tree, the seventeen converters and the
1 GHz clock's converter and clock_driver (hand decks kept outside the tree,
typical, schematic). Without the converters it solves. With the data converters alone it
solves. With the clock's converter and clock_driver it fails, and it solves again once the
clock path's CMOS nodes get a ``.nodeset`` or ``.ic``. Adding the TSPC stages breaks it
again, because with the clock held still each tspc_flop's third node and the tspc_divider's
latch nodes float on leakage alone. Pinning those with ``.ic`` makes the deck solve again.
The same deck with the front end (termination and CTLE) ahead of the slicer solves without
the TSPC stages, but not with them, and the whole lane with all these pins still fails. On that
deck with the front end, the TSPC stages and every pin, source stepping alone, and
``rshunt=1e9`` with the pins, failed as well. So several marginal spots add up, and each fix
so far only moves the edge.

Two runs of the whole lane did converge. With the slicer bank as a stand-in and every other block on
transistors, source stepping finds the operating point. With the demux tree driven by ideal
sources and all seventeen converters on its streams, the operating point converges at once,
with the data held balanced or resolved alike. The trouble therefore needs the real slicer
bank, the real tree and the converters together. It is not the latches' balanced state, since
pinning every latch output did not help, and it is not the bias line.

Where it stood
--------------

The lane runs with the analog slice on transistors (termination, CTLE, clock buffer, slicer
bank, dividers, demux ranks, error decimator and bias generator) and the CMOS back end
(cml_to_cmos, clock_driver, tspc_flop, tspc_divider) as stand-ins, and with the slicer bank
as a stand-in and every other block on transistors it reaches its operating point too. The
specification's transistor lane, with every block at once, does not run yet, so the lane rows
stay on ``signoff/pending``. The next steps are to give every CMOS node a defined DC state while the
clocks stand still (a static keeper or a reset path on the TSPC dynamic nodes, and a defined
level on the clock path), to give the threshold DAC's switched sources a path that never
floats, and then to repeat the smaller deck above with the front end and the TSPC stages
together.

How the lane starts now
-----------------------

A later look found that the first Newton iterations give an npn13G2 self-heating node a NaN,
and that with KLU every node, vcc included, is NaN after the first iteration, so the names in
the singular-matrix messages were where the NaN landed, not floating nodes. The kit's MOS and
resistor models run through OSDI, and a large Newton step is not limited inside them, which
fits the NaN and the bias_tail near -1e17 V seen before. The operating point failed with
self-heating off too, and even seeded with every node voltage of a settled power-up, so we
stopped chasing it.

Three faults of the slice itself sat under the failure, and each is fixed in the circuit:

- tspc_flop's dynamic node floated while the clock stood still. It now has a weak keeper
  (``cmos-tspc-floating-node.rst``).
- tspc_divider's reset needed clock edges that the slice never gives it during reset. It now
  acts with the clock stopped (``cmos-divider-reset.rst``).
- One 100 uA diode charged some 15 pF of tail gates, so the slice needed about 0.1 us to bias
  up. bias_generator now has stronger line diodes and a start-up aid on each line
  (``lane-bias-startup.rst``).

The lane deck no longer asks for an operating point. It starts from a power-up with ``uic``,
every supply ramped from 0 V, reset held, the clock still and the coupling given its settled
charge by a source in series with each capacitor on the board side (``doc/lane.rst``). With
every block on transistors it carried PRBS7 with no error at typical, slow and fast (``signoff sim
signoff/quillane.toml lane --corner typical,slow,fast --out build/runs/lane`` on the tree of
1c2909a, schematic, 236 bits compared at each). The block benches keep their operating points,
since each of them solves.
