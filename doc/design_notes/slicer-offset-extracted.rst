Slicer bank: a larger offset with the drawn block
=================================================

What failed
-----------

The offset row on the drawn block's extraction, with the data preamplifier at 2 mA into 99 ohm,
gave -10.76 to 12.09 mV for the worse data sampler at mean +- 3 sigma over 16 mismatch samples at
typical (CI's run of ddc24de, ``build/signoff/quillane/spec/offset``). That meets the
specification's 12.5 mV, but misses the 8 mV design target of ``doc/slicer.rst``. The earlier
drawn block, with the preamplifier at 1.1 mA into 177 ohm, gave -6.90 to 7.73 mV on the same bench
(CI's run of d22c7a5), and the schematic with it at 800 uA gave -7.23 to 7.85 mV. The model's
block runs moved the same way, from 9.44, 11.78 and 8.09 mV to 15.26, 18.77 and 11.10 mV at
typical, slow and fast.

Cause
-----

Not shown yet. The even and odd offsets of each sample move together (for example -2.68 and
-2.88 mV, or 5.05 and 7.49 mV), and the two samplers share only the data preamplifier, so its
input pair or loads are the first suspects. The hysteresis is 2.1 to 3.5 mV, against 1.2 to 1.9 mV
in the schematic's runs without mismatch before the change. The extraction cannot add mismatch
itself, since it keeps every input device and load part as an instance of its own.

Fix
---

None yet. The next runs take the offset bench with mismatch on one part of the preamplifier at a
time (input pair, loads) to find the part that grew, and compare a preamplifier that keeps its
2 mA but runs larger input devices. ``offset_target`` stays on ``signoff/pending``.
