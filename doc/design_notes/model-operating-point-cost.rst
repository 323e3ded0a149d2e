Model: block runs over their CPU budget
=======================================

What failed
-----------

The block runs of one corner were to take about 6 CPU minutes. They take 14 to 21
(``build/blockruns/<corner>/runs/cpu.txt``, schematic, including the thermal operating points
under noise):

==============================  =========  =========  =========
Runs, CPU seconds               typical    slow       fast
==============================  =========  =========  =========
front end, three temperatures   504        564        642
offsets, 16 samples             162        299        476
clock delay and aperture        98         106        100
noise, jitter, threshold        40         61         48
channel                         15         17         14
total                           820        1047       1278
==============================  =========  =========  =========

With the drawn slicer bank and the channel at the pads, CI's runs took 2018 to 2200 s a corner,
830 to 888 s of it in the twelve transients of the channel.

Cause
-----

Almost all of the front end's time goes to operating points. Each AC sweep and each DC sweep
needs its own, 96 in all for the three temperatures. None of them converged by plain Newton
iterations with the slicer bank in the deck, even with every named node started at its
solution, so each took gmin stepping. Dynamic gmin stepping takes about 1.3 s of CPU, and
where it fails, as it does at every code at -25 C, true gmin stepping takes about 4 s. A
single DC sweep across all codes does not help, since every change of code falls back to gmin
stepping as well, and a sweep that moves the codes gradually stalls in the CTLE's code level
shifters.

The slicer bank's neutralization keeps Newton from converging. In the extraction its 18
neutralizing devices are npn13G2 with base tied to emitter. With these replaced by cap_cmim
(1.14 by 1.14 um) and every named node started at a solution at code 8, all 16 codes converged
by Newton iterations alone at typical and 25 C, and with the npn13G2 in place none did
(``build/runs/neutral_op``, ``typical_extcmim_25`` and ``typical_ext_25``, ``seeded16.log``).

The channel's transients are covered in ``model-channel-ac.rst``. The offsets cost about 10 s a
sample, most of it the 4.4 ns ramp. A sample whose step collapses at a clock edge runs again
with a 2 ps step limit at about three times that, which happened in 1 of 16 samples at
typical, 5 at slow and 14 at fast.

Fix
---

The front end's operating points now start from a seed. One operating point at code 8 is
solved at each of -25, 25 and 85 C with the thermal holds, and its node voltages start every
operating point of the front-end, noise and channel decks at that temperature, as ``.nodeset``
lines. The held thermal nodes, the boost pins and the code level shifters keep their own
starts. The seed serves the AC sweeps directly, but a DC sweep that starts at -0.6 V is too far
from it: at 85 C 13 of 16 codes and at -25 C 12 of 16 fell back to gmin stepping
(``build/runs/frontend_seeded_typical``, ``ops_85_dc`` and ``ops_m25_dc``).

Run from zero outwards in two halves, every sweep converged directly, but each half needed its
own operating point, and at -25 C the sweeps took about 13 Newton iterations a point against
about 5 at 85 C (``ops_m25_halves`` and ``ops_85_halves85`` in the same folder). The sweep now
drives a source of its own in series with the AC source, along a path that rises from zero to
+0.6 V, comes back to zero in four steps and falls to -0.6 V. One operating point, at zero,
serves both signs, and the point where the path comes back to zero checks that the sweep found
the same solution there.

The seed itself needed one more step. With the clock standing, each latch of the slicer bank
has a balanced solution beside its two settled ones, and the seed's gmin stepping may end on
any of them. On an interim extraction of the drawn block with the cap_cmim neutralization
(``build/runs/blockruns_cmim_standin/slicer_bank_drawn_0931.spice``), a seed at 85 C
whose data latches had settled left every start at 55 to 85 C to gmin stepping, and the front
end at 85 C took 504.7 s with the two halves (``build/runs/blockruns_halves_drawn0931_typical``)
and 244.1 s with the path (``build/runs/frontend_seeded_drawn_typical``, ``front_end_85``),
against 127.1 s for the earlier deck (``build/runs/frontend_oldscheme_drawn0931_typical``).
From the same seed with every latch pair started at its mean it took 41.3 s, every operating
point by Newton iterations alone (``front_end_85_latched_seed_balanced`` in the same folder).
The start now takes each latch pair's mean, and the block runs on that extraction took 402.7 s
in all (``build/runs/blockruns_after_drawn0931_typical``). The latches' state moved the front
end's responses by under 1e-4 of their peak.

Hand runs at typical with the cap_cmim stand-in of the slicer bank (``runs/cpu.txt`` of
``build/runs/blockruns_before_typical``, ``blockruns_halves_typical`` and
``blockruns_after_typical``, CPU seconds):

==========================  ======  ======  =====
Runs                        Before  Halves  Now
==========================  ======  ======  =====
front end at -25 C          224.5   77.7    42.5
front end at 25 C           118.4   39.0    24.6
front end at 85 C           145.0   41.6    35.6
seeds, three temperatures           8.6     8.4
noise                       10.2    6.0     7.0
channel at the pads         958.0   47.8    41.2
==========================  ======  ======  =====

The parameter files agree with those before within 2.2e-4 (``frontend_m25.txt``, 4.1e-5 of the
response's peak), and the compression tables within 2.5e-8 V. The whole block runs took
430.6 s against 1763.0 s.

What remains is mostly the offsets (158 s) and the clock delay and aperture (80 s), whose decks
did not change. Each of their transients begins with an operating point by gmin stepping,
dynamic in 12 of the 16 offset samples and true in the other four and in all three clock-delay
runs, and the threshold deck takes five more (``build/runs/blockruns_halves_typical``). A seed
of their own circuit, solved once, could save roughly 40 of the 55 s or so that these take.
That is not done.

With npn13G2 as the neutralizing devices no seeded start converged, and the front-end deck at
25 C took 302.6 s with the two halves, all 48 of its operating points by dynamic gmin stepping
(``build/runs/frontend_seeded_npn_typical``, extraction with npn13G2). The path needs one
operating point fewer a code than the halves, as many as the earlier deck.

On the drawn block at all three corners (``make phase``, ``build/phase/CORNER/runs/cpu.txt``,
extracted slicer bank) the block runs took 476, 509 and 923 CPU s at typical, slow and fast.
At fast the front end at 85 C still took 268 s, all 32 of its operating points by dynamic gmin
stepping. Its seed converged only by true gmin stepping, and a hand copy of that deck
(``build/runs/frontend_fast_85``) needs gmin stepping from the seed even at the seed's own
code 8, with or without the latch pairs at their means, so the start does not settle there.
At fast 5 of the 16 offset transients also ran again with a 2 ps step limit after their step
collapsed in a latch hold pair. Both stay open on ``signoff/pending`` as ``block_runs_cpu``.
