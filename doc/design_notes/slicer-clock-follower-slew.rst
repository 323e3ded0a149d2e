Slicer bank: clock followers that cut off on the falling edge
============================================================

What was found
--------------

The slicer bank's clock level shift is an npn13G2 follower on each side, with a 1 kohm rppd and
a cap_cmim in series to the latches' ck line and a 300 uA sink below it. In the extracted block
the ck lines carry about 44 fF of wiring and the bases of seven clock transistors. At the slow
corner the followers cut off on every falling half-period, carrying 2 to 8 uA where they should
carry 300 uA, and turn back on to about 1.5 mA on the next rising edge.

The slicer_bank configuration's bank bench at slow on the extracted netlist
(``signoff sim signoff/slicer_bank.toml bank --corner slow``, 0 errors in 132 bits) prints the
clock at the latches, and a hand edit of its deck that also saved the follower's emitter current
gave:

==========================================  ==============
Figure, slow, extracted                     Value
==========================================  ==============
clk_p - clk_n at the block's pins           ± 0.36 V
ck_p - ck_n at the latches                  ± 0.15 V
ck_p rising slope, largest                  11.3 mV/ps
ck_p falling slope, largest                 2.9 mV/ps
follower emitter current                    -1.49 mA to +48 uA
==========================================  ==============

The falling slope is the 300 uA sink discharging the ck line, so the latches see a clock whose
falling side is slew limited and whose swing is less than half of the buffer's. The latches
still switch fully, because ± 0.15 V steers their clock pairs, and the slicer_prbs row is met,
but the sampling instant then depends on the sink current and the ck line's capacitance. The
demux bench's time-step failure at slow falls on the edge where a cut-off follower turns back
on (``demux-extracted-slicer-timestep.rst``), although an extra sink did not cure it there.

Attempt
-------

The sink was raised to 1.5 mA in a hand edit of the extracted netlist at slow, which the tree
does not keep. Both samplers then failed slicer_prbs, because the 1 kohm rppd then drops 1.5 V instead of 0.3 V and
leaves the clock pairs far below the track pairs. A larger sink needs the rppd scaled down with
it, so that the shift stays at 0.3 V, and the cap_cmim and the layout follow.

Status
------

Open, on signoff/pending as ``slicer_clock_follower``. The fix is a follower sink near 1.5 mA with
a 200 ohm shift resistor, which costs about 6 mW from vcc, or a clock_buffer output level that
needs no shift. Either moves the clock delay, so the clock phase is chosen again with
``make phase`` afterwards.
