Slicer: DAC sweep by counting codes in a transient
==================================================

What failed
-----------

The first slicer bench checked the threshold DAC by counting the code sources from 0 to 63 in a
transient, 0.5 ns a code, and reading the preamplifier output at the end of each step. It
reported five non-monotonic steps, including a step of -24 mV at the 31 to 32 carry.

Cause
-----

The DAC did not settle in 0.5 ns. A unit switched on from its lv switch first has to charge the
source node, which collects the junctions of up to 32 units, with its own 2.2 uA. The output
showed a glitch of about 100 mV at the major carry and took most of a nanosecond to settle. The
DAC itself is monotonic in each settled state. The codes change at most once a word clock
(8 ns), so the slow settling costs nothing in use.

Fix
---

The bench now takes an operating point at each code (``alterparam``, ``reset``, ``op``) with
the input at zero and judges the 63 steps of ``a_p - a_n``. This costs about 50 s at a corner
and has no settling in it.
