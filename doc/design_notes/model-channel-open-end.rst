Model: echoes in the channel's open-circuit pulse
=================================================

What failed
-----------

The model holds the channel as the open-circuit voltage at the far end, for a pulse sent from
50 ohm per side, and the front end as its response from a 50 ohm source. In the block runs at
typical the open-circuit pulse carries echoes that the same trace into 50 ohm does not:

====================================  ==================  =====================
Figure, 25 C                          Open far end        Twice the voltage into
                                                          50 ohm per side
====================================  ==================  =====================
peak                                  0.397 V at 1.78 ns  0.397 V
largest value after 2.8 ns            0.101 V             0.003 V
====================================  ==================  =====================

The first echo comes about 1.5 ns after the main cursor, at a quarter of its height, and
more follow every 1.7 ns (``build/blockruns/typical/params/channel.txt`` and
``build/blockruns/typical/channel_matched.txt``, schematic).

Cause
-----

``benches/parts/channel.spice`` puts all of the trace's loss in three lumped sections between
two lossless lines of 0.85 ns each. The fit matched S21 between 50 ohm ports, where the
sections' mismatch is absorbed at both ends. With the far end open, the wave reflected there
meets the sections on its way back and part of it returns to the far end 1.7 ns later. A
distributed trace has no such discontinuity in its middle. In the lane the pads present about
50 ohm, so the echo is smaller by the pads' own reflection.

The model's product of the open-circuit pulse and the front end's response from 50 ohm is
exact only when the channel's output impedance is 50 ohm, which this netlist does not have at
its echo frequencies. The difference is large. The model's noiseless eye at typical, 25 C,
boost 13 and threshold 41 is 96 mV by 0.24 UI from ``channel.txt`` and 454 mV by 0.91 UI from
``channel_matched.txt`` in its place (``quillane-model eye``, model on block runs of that
tree, a hand run that the tree does not keep). The transistor lane at the same corner and codes gives 438.9 mV
by 0.842 UI (``doc/lane.rst``, schematic).

Fix
---

``channel.txt`` now holds twice the far-end voltage into 50 ohm per side, which the model takes
as the channel's EMF, and the open-end pulse is written beside the folder as
``channel_open.txt`` for reference. The matched form is exact for a receiver of 50 ohm whatever
the trace's own impedance, and the front end's response from a 50 ohm source then cascades
with it. The error left is of second order in the pads' and the trace's departures from 50 ohm.
At typical, 25 C, boost 13, threshold 41 the model's eye went from 96 mV by 0.24 UI to 454 mV
by 0.91 UI, against the transistor lane's 438.9 mV by 0.842 UI from release 0.1
(``quillane-model eye`` on ``build/blockruns/typical/params`` with each channel file, model).
Spreading the trace's loss along the line would make its open end realistic too, and is left
for a later change to ``benches/parts/channel.spice``.

The error left was not small. The pads are far from 100 ohm differential (64 - 49j ohm at 8 GHz
at typical), and the matched pulse put the model's pads' crossings 2.4 ps rms away from the
transistor lane's, which made most of the model's 11 to 13% width error
(``doc/design_notes/lane-sampling-instant.rst``). ``channel.txt`` now holds the pads' own
voltage, from a block run that sends the pulse through the trace into the receiver's
termination, CTLE and slicer bank, and the front end's response is taken from the pads on.
The trace's lumped sections still return part of the pads' reflection, in the lane exactly as
in the model.
