Slicer bench: the DAC sweep's operating point at slow on the drawn block
========================================================================

What failed
-----------

The slicer design bench (``benches/slicer.sp``, no row) was run at each corner on the drawn
block's extraction with the 2 mA data preamplifier (``signoff sim signoff/quillane.toml slicer
--corner slow --out build/runs/slicer_slow``, and the same at typical and fast). At slow the PRBS run, the
sensitivity steps and the two threshold trips ran through, but the DAC sweep's operating point at
code 61 failed gmin stepping, source stepping and the transient operating point, so the bench
printed no DAC linearity figures there. The log printed "The temperature limiting function
received NaN" once, at the bench's first operating point, which converged. Typical and fast ran
through.

The same slow deck without its ``.nodeset`` on iref and bias_tail failed already at its first
operating point, in a hand edit of that deck that the tree does not keep.

Cause
-----

Not found. It is the same kind of failure as the other operating points of this project that
start an npn13G2 self-heating node at a NaN (``model-operating-point-hints.rst`` and
``lane-operating-point.rst``). No circuit fault is known under it: the threshold trips at codes
32 and 63 were measured in the same run, 216.8 and 435.1 mV.

Fix
---

The slicer bank's neutralizing npn13G2, base tied to emitter, were replaced by cap_cmim, because
that connection keeps the kit's VBIC device from converging by Newton's method
(``slicer-neutralization-convergence.rst``). With that block the slicer bench at slow runs its
whole DAC sweep (``signoff sim signoff/quillane.toml slicer --corner slow --out
build/runs/slicer_slow``, extracted): no nonmonotonic step, least step ratio 0.991, thresholds
214.8 and 434.0 mV at codes 32 and 63.
