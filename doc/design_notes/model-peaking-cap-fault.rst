Model: a halved peaking capacitor that no row sees
==================================================

What failed
-----------

The planted fault for the model bench was to be a CTLE stage whose fixed peaking capacitor is
drawn at half its area (about 192 fF instead of 384 fF), with the model's ramp margin as the row
that must fail. On a copy of the tree with that change, the block runs at slow (hand run of
``benches/model/block_runs.py --corner slow``, schematic) and the model's ramps at the bench's
clock phase of 10 ps gave:

==============================  ==============  ===============
Figure, slow corner             Design          Halved capacitor
==============================  ==============  ===============
cold-start ramp margin          0.334 UI        0.344 UI
boost held in LOCKED            10 to 12        13 to 14
worst estimated error rate      below 1e-300    below 1e-300
==============================  ==============  ===============

The ctle bench at slow on the same copy (``signoff sim ... ctle --corner slow``) gave 12.80 dB of
peaking at the top code against 15.93 dB for the design, still above the specification's
12 dB.

Cause
-----

The boost loop does what it is there for. With less peaking per code it settles two to three
codes higher and the eye at the slicer input comes back, and the top code keeps enough peaking
in hand at slow. Neither the model's rows nor the ctle bench's rows can see this slip without a
tighter limit than the specification's, and making the design weaker so that a fault is caught
is not an option.

Fix
---

The model's planted fault is a slip the loop cannot absorb: the threshold DAC's reference diode
bank drawn with 92 units instead of 46 (``tests/faults/dac_reference.patch``). It halves the
threshold's span to about 200 mV, below the +1 level, so the threshold runs into its top code,
training ends in FAILED with the threshold stuck at an end, and ``ramp_margin`` fails. The
halved peaking capacitor is kept here as a result, not as a planted fault.
