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

Cause
-----

Almost all of the front end's time goes to operating points. Each AC sweep and each DC sweep
needs its own, 96 in all for the three temperatures, and none of them converges by plain
Newton iterations once the slicer bank is in the deck, even when every named node starts at
its solution. Dynamic gmin stepping takes about 1.3 s of CPU, and where it fails, as it does at
every code at -25 C, true gmin stepping takes about 4 s. A single DC sweep across all codes
does not help, since every change of code falls back to gmin stepping as well, and a sweep that
moves the codes gradually stalls in the CTLE's code level shifters.

The offsets cost about 10 s a sample, most of it the 4.4 ns ramp. A sample whose step
collapses at a clock edge runs again with a 2 ps step limit at about three times that, which
happened in 1 of 16 samples at typical, 5 at slow and 14 at fast.

Fix
---

Not fixed. The AC sweeps need the operating points, so the only large saving is an operating
point that converges directly, which would cut the front end to about a third. Holding the
HBTs' thermal nodes (``model-thermal-ac.rst``) did not bring that. Where the slicer bank's
operating point fails to converge by Newton iterations is not yet known.
