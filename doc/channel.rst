Channel
=======

The channel is our own model of a board trace, about 10 in of FR-4-class stripline with a
50 ohm characteristic impedance and a delay of 1.70 ns. ``channel_trace in out`` in
``benches/parts/channel.spice`` is one side of the pair, referenced to node 0. The lane puts one
uncoupled copy on each side, so the differential loss equals the single-ended loss of one copy
between 50 ohm ports. That loss at 8 GHz is the specification's figure:

===========  ============  ======================  ============================
Temperature  Corner        Loss at 8 GHz           Loss at 8 GHz, specification
===========  ============  ======================  ============================
-25 C        fast          12.31 dB                12.3 dB
25 C         typical       14.00 dB                14.0 dB
85 C         slow          16.01 dB                16.0 dB
===========  ============  ======================  ============================

The figures come from ``signoff sim signoff/quillane.toml channel`` at each corner
(``benches/channel.sp``, an AC run of the trace between 50 ohm ports). The trace has no process
corner, only temperature.

.. image:: plots/channel_loss.png

Structure
---------

The delay and the loss are kept apart. Two lossless ``T`` lines of 0.85 ns each carry the delay,
and a short cluster of three equal lumped sections between them carries all of the loss. Because
both lines are matched to the 50 ohm ports, whatever the cluster reflects is absorbed at a port
instead of bouncing against another discontinuity, so ``|S21|`` is smooth and free of ripple. The
``T`` lines use ``rel=10`` to thin out their breakpoints in long transients. We avoid the other
line models of ngspice, because LTRA stalls and TXL and CPL give no valid AC result.

Each section (``channel_trace_section``) has a series path and a shunt path:

* a DC resistor in series with three skin-effect branches, each a resistor in parallel with an
  inductor. A branch adds its resistance above its corner, and with corners at 0.12, 2.1 and
  19 GHz the sum follows the square root of frequency from 0.1 to 20 GHz, within 1.5 % of its
  value at 20 GHz.
* three dielectric branches to ground, each a resistor in series with a capacitor. A branch adds
  its conductance above its corner, and with corners at 0.39, 4.1 and 26 GHz the sum rises in
  proportion to frequency over the same band, within 0.5 % of its value at 20 GHz.

A side has 24 nodes besides those inside the lines, so the two copies add about 50 nodes to
the lane's 1500 transistors.

Values
------

``tools/channel/fit_trace.py`` computes every element value. It fits the branch heights to the
two frequency shapes, then solves for the dielectric conductance and its temperature coefficient
that meet the three losses at 8 GHz, using an ABCD-matrix model that agrees with ngspice to
0.001 dB up to 16 GHz. Whole-trace figures at 25 C:

===============================  ==========================================================
Quantity                         Value
===============================  ==========================================================
DC resistance                    10.9 ohm
Skin resistance                  45 ohm at 8 GHz, rising with the square root of frequency
Internal inductance at DC        16 nH
Dielectric conductance           37.7 mS at 8 GHz, a loss tangent of about 0.022
Dispersive capacitance           3.5 pF at DC, 1.2 pF at 8 GHz
Delay, impedance                 1.70 ns, 50 ohm
===============================  ==========================================================

The DC resistance is higher than the copper alone, which gives about 2.5 ohm for 10 in of a
4 mil half-ounce trace. We chose it for the low-frequency level at the pad. The bench transmitter
gives 800 mVppd into a matched load, 534 mVppd after 3.5 dB of de-emphasis for runs of equal bits,
and the trace's DC loss brings that to about 480 mVppd:

===========  ========  ==================
Temperature  DC loss   Level at the pad
===========  ========  ==================
-25 C        0.73 dB   491 mVppd
25 C         0.90 dB   482 mVppd
85 C         1.10 dB   471 mVppd
===========  ========  ==================

The return loss of one side between 50 ohm ports is at least 15.6 dB from DC to 16 GHz over the
whole temperature range.

Temperature
-----------

The simulator's temperature (``.temp``, which sign-off sets from the corner) is the trace's
temperature. Note that element values in the netlist hold at 27 C, the default ``TNOM`` of
ngspice, and not at 25 C.

Every series resistor carries the copper coefficient, ``tc1=3.9e-3``. The skin branches keep
their inductors fixed, so their corners move up with resistivity and the skin resistance grows
with its square root, as it should. The dielectric branches carry ``tc1=2.9e-3`` on their
capacitors, so the conductance in the band grows by that fraction per kelvin. Putting the
coefficient on their resistors instead does almost nothing, which is explained in
``doc/design_notes/channel-dielectric-temperature.rst``. The fit leaves 0.014 dB or less at
each of the three temperatures, and the rounded netlist adds about 0.001 dB.

Pulse response
--------------

``tools/channel/pulse.py`` gives the pulse response that the model uses as the channel's FIR
states. It runs an AC sweep of the trace on the FFT grid (4096 points at 62.5 ps / 32, DC to
256 GHz), multiplies ``S21`` by the spectrum of the transmitter's pulse and takes the inverse FFT.
The pulse is one UI wide at half height with 15 ps linear edges, and its height is 1 V into a
matched load, so the result is the voltage at a 50 ohm load. For example::

    python3 tools/channel/pulse.py --temp 35 --out build/channel/pulse_35c.txt

writes two columns, time in seconds and volts, starting at the pulse's first edge. The main
cursor at 25 C comes 1.77 ns after it:

===========  ===========  ===========  ===========  ===========  ============
Temperature  Cursor -1    Main         Cursor +1    Cursor +2    Cursor +5
===========  ===========  ===========  ===========  ===========  ============
-25 C        0.019 V      0.463 V      0.179 V      0.079 V      0.015 V
25 C         0.021 V      0.406 V      0.183 V      0.088 V      0.017 V
85 C         0.022 V      0.350 V      0.185 V      0.096 V      0.019 V
===========  ===========  ===========  ===========  ===========  ============

Cursors are taken at the sample of the peak, spaced by one UI.

The 8 ns window is periodic, so about 0.01 % of the peak wraps around to its first samples.

Verification
------------

``tests/test_channel.py`` checks the pulse response against a transient run of the same pulse
through the same netlist at 25 C. They must agree within 1 % of the peak at every sample of the
8 ns window, and agree to about 0.02 %. A response off by a factor of 2, of the wrong sign, or
shifted by one sample (3.8 % here) fails. The test also holds the DC gain to ``100 / 110.9``,
the netlist to the fit within 0.01 dB at 0 to 16 GHz at all three temperatures, and makes a
missing, garbled or failed ngspice output raise an error. It runs in about a second.
