Model bench: a failed ramp stopped the bench
============================================

What failed
-----------

In the clean-clone sign-off run the planted fault ``dac_reference`` was not counted as caught.
With the threshold DAC's span halved, every ramp ended in FAILED with the threshold stuck at
an end, and ``quillane-model ramps`` printed ``ramp_margin_ui = -0.5`` as it should. It also
printed ``ramp_cold_dither_cost_ui = nan``, since a ramp that never locks has no dither cost, and
``benches/model/model.py`` refused the whole printout for that line and exited 1. A bench that
exits 1 gives the row no value, so the fault check saw a crash, not a failing row
(``build/signoff/quillane/faults/dac_reference`` of that run).

Cause
-----

The bench treated every figure of the printout alike, although only the rows' figures must be
numbers.

Fix
---

A figure that no row reads and that is not a number is left out of the bench's figures with a
note on its error output. A row's figure that is not a number still fails the bench. A unit
test covers both.
