Block runs: thermal rises when the free operating point fails
=============================================================

What failed
-----------

In CI's run of 7d7c5a0 the planted fault ``dac_reference`` was not caught, because its model
bench at slow gave no value. The copy's block runs stopped at their first deck, the free
operating point of the clock path (clock buffer, divider_rank1 and the slicer bank as loads)
that gives the HBTs' thermal rises. ngspice printed "The temperature limiting function received
NaN", and dynamic and true gmin stepping, source stepping and the transient operating point
failed in turn, with and without the bias hints. The same deck on the tree itself converged
only by true gmin stepping.

Cause
-----

The kit's npn13G2 carries a self-heating node, and Newton's first iterations from a start far
off the solution can take one of them to NaN, after which no stepping recovers
(``model-operating-point-hints.rst``). Holding a .nodeset of the other nodes, a uniform
``gmin``, ``rshunt`` or more stepping did not help (``build/runs/fault_dac_slow_thermal``, a
hand copy of CI's deck). The same circuit with every thermal node held by a source converged
at once, at 5 K and at 10 K.

Fix
---

When the free operating point fails, the block runs list the circuit's thermal nodes from a
transient of one femtosecond (which needs no operating point), solve it twice with every
thermal node held, at 5 K and at 10 K, and take each node's rise where its hold source would
carry no current, on the line through the two runs. The thermal resistance is linear, so the
line is nearly exact for a conducting device. On the fault's deck this took 4.5 CPU s and gave
the clock buffer's output devices 12.325 K, against 12.325 K from a free operating point that
converged from a held start. The slicer's latch devices differ by up to 1.4 K, because with
the clock standing each latch settles in either state. ``tests/test_block_runs.py`` holds the
unit tests.
