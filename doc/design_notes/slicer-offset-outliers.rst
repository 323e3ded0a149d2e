Slicer: offset outliers from the master's hold pair
===================================================

What failed
-----------

In the first 16-sample mismatch run of the offset bench (typical, schematic) the data masters
took their input straight from ``in_p`` and ``in_n``, with four npn13G2 on each side of the track
pair. Most samples fell within 2 mV, but sample 7 gave -8.5 mV (even) and sample 13 gave an odd
sampler that never changed its decision within the +-10 mV ramp. The bench failed that sample,
as it should.

Cause
-----

A DC run of sample 13 with the clock held in the odd master's track phase put the track pair's
offset at +0.8 mV, while the same sample with HBT self-heating switched off gave a dynamic
offset of +9.2 mV. The master's output, coming back from the last decision, is only a few times
the input when the clock turns it to hold, so the Vbe mismatch of its single-device hold pair
(about 3.7 mV, 1 sigma) reaches the input almost undivided. More current and smaller loads in
the master (1.2 mA, 167 ohm) did not help, because they leave the gain at the decision where it
was.

Fix
---

A preamplifier (``slicer_bank_amp``) now sits between the input and both data masters, with six
separate npn13G2 on each side and a gain of about 3.8. It holds no state, so its own mismatch is
the whole of its offset, and the masters' hold pairs are divided by its gain. The masters keep
two track devices a side and gained neutralizing junctions, so their switching does not kick
the preamplifier's outputs. The odd slave and the error master dropped to 600 uA to pay for most
of the preamplifier's 800 uA.

What is left
------------

The preamplifier removed the outliers, but the samplers still carry a dynamic part beside the
preamplifier's static offset. In sample 6 of the first 16-sample run with the preamplifier, its DC offset is
-2.45 mV and the even sampler's offset -4.63 mV. A 1 ohm source in place of the bench's 50 ohm
gives the same figures, so the extra does not come back through the input. Raising the
preamplifier's tail to 1.2 mA, for a gain of about 5.8 with the same draws, moved the even
figure to -4.03 mV, so the extra is divided by the preamplifier's gain and sits in the masters.
The next step is a master hold pair of several devices a side, judged by a new mismatch run.
