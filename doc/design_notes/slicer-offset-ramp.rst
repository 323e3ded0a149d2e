Slicer: offset bench blind past 10 mV and to the odd sampler
============================================================

What failed
-----------

The offset bench ramped the input from -10 mV to +10 mV and back, and the specification's row
read ``offset_mv``, which was the even sampler's figure alone. A sampler whose offset lies
between 10 and 12.5 mV never changes its decision within that ramp, so the checker stopped and
the sample was void instead of measured, although the row allows it. The odd sampler's offset
was printed as ``offset_odd_mv`` and judged by nothing, so an odd sampler beyond 12.5 mV would
have passed.

Cause
-----

The ramp was sized when the first runs gave offsets near 2 mV, and the figure names were kept
from the first bench, which had only the even sampler.

Fix
---

The ramp now runs from -20 mV to +20 mV and back at 0.25 mV a clock period (41 ns), and a
single checker call measures both samplers. It prints each sampler's offset and hysteresis under
its own name and ``offset_mv`` as the signed offset of the sampler with the larger magnitude in
that sample, which is what the row judges over its 16 samples. When the two have the same
magnitude and opposite signs the positive one is taken, so the pick does not depend on the order
of the samplers. The choice and its failure cases have unit tests in
``tests/test_slicer_tools.py``.

To pay for the longer ramp the transient's step limit went from 1 ps to 2 ps. In one mismatch
sample (typical, schematic, the first seed of the row's draw) a ±20 mV ramp at 0.2 mV a period
gave the same decisions with either limit, 5.14 mV (even) and 4.50 mV (odd), in 183 s of CPU
instead of 334 s. A sample now takes about 2.4 minutes, as the old bench did.
