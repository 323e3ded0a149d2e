Slicer bench: the DAC sweep's operating point at slow on the drawn block
========================================================================

What failed
-----------

The slicer design bench (``benches/slicer.sp``, no row) was run at each corner on the drawn
block's extraction with the 2 mA data preamplifier (``signoff sim signoff/quillane.toml slicer``,
``build/lead/slicer_typ``, ``slicer_slow`` and ``slicer_fast``). At slow the PRBS run, the
sensitivity steps and the two threshold trips ran through, but the DAC sweep's operating point at
code 61 failed gmin stepping, source stepping and the transient operating point, so the bench
printed no DAC linearity figures there. The log printed "The temperature limiting function
received NaN" once, at the bench's first operating point, which converged. Typical and fast ran
through.

The same slow deck without its ``.nodeset`` on iref and bias_tail failed already at its first
operating point (``build/lead/slicer_slow_nons``).

Cause
-----

Not found. It is the same kind of failure as the other operating points of this project that
start an npn13G2 self-heating node at a NaN (``model-operating-point-hints.rst`` and
``lane-operating-point.rst``). No circuit fault is known under it: the threshold trips at codes
32 and 63 were measured in the same run, 216.8 and 435.1 mV.

Fix
---

None yet. The bench has no row, so no figure of the specification waits on it. The item stays on
``signoff/pending`` as ``slicer_bench_slow``. A sweep that carries each code's operating point over
from the code before, as a transient with the code stepped, would avoid a fresh operating point
for every code.
