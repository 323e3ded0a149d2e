Model: data sampler offset above its design target
==================================================

What failed
-----------

The architecture budgets the data samplers' offset at 8 mV at three sigma, and the
specification's offset row allows 12.5 mV. The block runs take the offset of the worse data
sampler in each of 16 mismatch samples at the corner's own process and temperature, and give
(schematic, ``build/blockruns/<corner>/params/sampler.txt``):

=========  ========  ========  ================
Corner     Mean      Sigma     Mean + 3 sigma
=========  ========  ========  ================
typical    0.83 mV   2.87 mV   9.44 mV
slow       0.78 mV   3.67 mV   11.78 mV
fast       1.18 mV   2.30 mV   8.09 mV
=========  ========  ========  ================

Every corner is above the target, and slow comes within 0.7 mV of the row's limit. The offset
bench at typical gave 7.85 mV on its 0.25 mV ramp (``doc/slicer.rst``).

Cause
-----

Part of the gap at typical is the measurement. The block runs ramp at 2.5 mV a clock period,
ten times faster than the offset bench, which leaves about 0.5 mV of rounding in each sample's
offset and, in one of two samples run both ways, moved both trip points up by about 1.5 mV.
The slow corner's wider spread is the circuit's: with the same ramp, sigma grows from 2.87 to
3.67 mV, while the kit's local mismatch is the same at every corner. Which part of the sampler
refers more of it to the input at slow has not been measured.

Fix
---

Not fixed. The model applies the figures as they are, so the ramps show what the offset
costs in margin. If it costs too much, the data preamplifier needs more gain or more devices
per side, and the offset ramps a slower, narrower second pass around each sample's first trip
point to settle the measurement.
