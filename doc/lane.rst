Lane bench
==========

The lane bench carries PRBS7 from a bench transmitter through the board channel into the
whole analog slice, ``spice/rx_analog.spice``, and compares the bits that come out of the
sixteen CMOS streams with those that were sent. The same run gives the eye at the slicer
input, the energy per bit and the pad's differential baseline. The bench is the command
``python3 benches/lane/lane.py``, which signoff runs as bench ``lane``.

rx_analog
---------

rx_analog holds the slice from the pads to the CMOS streams: input_termination, the CTLE
hierarchy, clock_buffer, slicer_bank, the demux_tree hierarchy, one cml_to_cmos for each of the
16 data streams and the error stream, one cml_to_cmos and a clock_driver for the 1 GHz clock
(taken from c1), and bias_generator. It defines and includes no leaf cell.

==========================================  ============================================
Ports                                       Meaning
==========================================  ============================================
pad_p pad_n                                 receiver pads, AC-coupled on the board
clk8_p clk8_n                               8 GHz bench clock into clock_buffer
iref                                        100 uA reference into bias_generator
reset                                       vdd level, active high, to the dividers
boost0..boost3, threshold0..threshold5      codes at vdd levels
d0..d15                                     CMOS streams, dJ carries serial bits 16n + J
derr                                        CMOS error stream
clk1g                                       1 GHz CMOS clock from the clock_driver
vcc vdd vss                                 2.5 V, 1.2 V and ground
==========================================  ============================================

The CTLE output nets are named ``slin_p`` and ``slin_n``, so the slicer-input eye is probed as
``v(xdut.slin_p) - v(xdut.slin_n)``. Nets between blocks that run longer than 20 um carry an
estimated wire load of 0.2 fF/um with the length in a comment. The slicer bank is drawn, and
the lane simulates its extraction (``doc/slicer.rst``), so its inner wiring and its input nets
inside the block carry extracted capacitance. The clk1g net is loaded in the bench, where the
TSPC stages are.

The bench
---------

The transmitter sends v[k] = A (b[k] - alpha b[k-1]) with b = +-1 and alpha = 0.1988, which
is the fixed 3.5 dB de-emphasis. A is set so that a transition bit reaches 800 mVppd into a
matched load, so the differential EMF behind 50 ohm per side is 1.6 Vppd. The PRBS7 is
x^7 + x^6 + 1 with all seven seed bits at 1, and each edge is a 25 ps linear ramp (15 ps from
20 % to 80 %) centred on the bit boundary. The transmitter holds zero differential through the
power-up and the pre-roll. Each side then runs through its own ``channel_trace`` and a
100 nF board coupling capacitor to its pad.

The 8 GHz clock comes from two pulse sources through 50 ohm per side, at a common mode of
vcc - 0.5 V (the clock buffer's own centre tap) and 600 mVppd at the pins, with 25 ps ramps.
Its phase is given as the time of its rising differential crossings after the start of a
transmitted bit.

Stream 0 drives a tspc_demux_1to4 and the tspc_divider, whose output goes through a
clock_driver onto the 250 MHz net. The error stream drives its own tspc_demux_1to4, and every
other stream is loaded by one tspc_flop. Both CMOS clock nets carry the whole slice's clock
load: 68 tspc_flop clock pins (and the tspc_divider on the 1 GHz net), the clock wire and the
rx_logic clock input, with the figures of the bench part ``benches/parts/clock_load.spice``,
which the tspc bench uses too. The pins of the instances in the bench count as they are, and
the rest of the slice's pins, the wire and the logic input are one capacitor on each net.

Power-up
--------

The whole lane has no DC operating point in ngspice (``design_notes/lane-operating-point.rst``),
so the deck starts from a power-up, as the silicon does. The transient runs with ``uic`` from
every node at 0 V. vcc, vdd, iref, the bench clock's common mode and the code inputs ramp from
0 V over the first nanosecond. Reset is held and the clock stands still until the start, 20 ns
after power-up, by which time the bias lines have settled. Everything in the settings below
counts from the start.

The coupling capacitors hold their charge for about 10 us, so they must carry their settled
charge from the first time point, or the pads would sit hundreds of millivolts off their common
mode for the whole run. Starting the pads at their common mode while vcc is still 0 V forward
biases the ESD diodes and the first CTLE pair, so instead a source in series with each
capacitor, on the board side, ramps with vcc to the pads' common mode (0.8 vcc, the
termination's tap) and stays there. It acts exactly as the charged capacitor does and sits
outside the IP. The pad baseline below checks that nothing is frozen on the coupling.

The bench prints ``bias_settle_ns``, the time from power-up until both bias lines stay within
1% of their level over the compared words. Each line is first averaged over the preceding 1 ns
to remove the clock's ripple, so the figure errs late. The project's row ``bias_settle`` holds
it below the 20 ns at which the clock starts.

Settings
--------

===============================  =========================================================
Setting                          Value
===============================  =========================================================
Power-up                         supplies ramped over 1 ns, clock still for 20 ns
Run length                       350 UI (21.875 ns) after the start
Pre-roll                         1.5 ns (24 UI) of zero differential, then PRBS7
Reset                            high from power-up to 1.0 ns after the start
Clock phase                      ``benches/clock_phase.txt``, written by ``make phase``
Boost and threshold codes        trained on the model at the corner's temperature
Time step                        at most 4 ps, resampled to 1 ps for the measurements
===============================  =========================================================

The bench prints its settings on its error output, not as figures.

Training on the model
---------------------

Before the transistor deck, the bench runs the corner's block runs
(``benches/model/block_runs.py``, ``doc/model_parameters.rst``) into its own folder and trains
rx_logic on the model at the corner's temperature (``quillane-model train``). Training runs
from reset to LOCKED and then holds LOCKED for 65,536 words. The sign-sign loops dither, so
the model lists every boost and threshold code pair held in that span, with the words held
and the model's eye at that boost. The lane runs the pair whose model eye is the smallest,
and prints the list and the choice on its error output.

The clock phase is one value for every corner, chosen by ``make phase`` as the phase with the
largest least margin over the three corners' cold-start ramps on the model
(``benches/model/choose_phase.py``). The file records the whole scan.

After the transistor run the bench compares the two eyes, both measured by the same C++
routine. ``model_height_error_pct`` and ``model_width_error_pct`` are magnitudes. It also
prints the mean +1 level at the sampling instant from both (``mean_one_mv`` and
``model_mean_one_mv``), and both sampling instants less the eye centre
(``sampling_less_centre_ps`` and ``model_sampling_less_centre_ps``). The lane's sampling
instant is the circular mean of the clock crossings at the slicer bank's pins plus the
aperture from the block runs, and the eye centre is midway between the eye's edges. The
project's row ``sampling_match`` holds the two within 2 ps.

How bits are compared
---------------------

Stream bits are read from the CMOS streams at the middle of their 1 ns bits. The bit phase is
the circular mean, modulo 1 ns, of every stream transition after reset, and the first word
read is the first one at least 4 ns after the PRBS reached the slicer input. All streams
change on the same rank 3 edge, so the sixteen bits read at one instant are, in serial order,
s15 (the last bit of the previous group), s0, s1, ..., s14 (``doc/stream_map.rst``). The
bench rebuilds the serial sequence in that order and searches only the offset into the PRBS7,
never the stream order, so a stream in the wrong place shows up as errors.

The TSPC outputs q0 to q3 of stream 0 are read at the middle of each 250 MHz word, q0 first.
Their newest bit is the one that the last 1 GHz edge before the load edge shifted in, so the
bench knows which stream 0 bits they should hold to within one bit, and searches that one bit
either side with the serial offset already fixed. Their errors count in ``errors`` and
``bits_compared`` and are printed on their own as ``errors_tspc``.

Eye, energy and baseline
------------------------

The eye is measured on the slicer input over the PRBS part of the run by the C++ routine in
``model/`` (the model uses the same routine on its own waveforms). Bit k is sampled at
t0 + k UI + d, where t0 is the start of bit k at the transmitter. At each delay d the opening
is the least sample of the 1 bits less the largest sample of the 0 bits. The height is the
largest opening over d, scanned from 0.5 to 4 ns in 1 ps steps. The width is the span of d
around the best delay over which the opening stays positive, with both edges placed by linear
interpolation between scan points, in UI. A scan that ends inside the opening is an error.

The energy per bit is the lane's supply power (vcc and vdd, with iref drawn from vcc) over the
compared stream words, plus fifteen times the difference between one tspc_demux_1to4 and one
tspc_flop, all over 16 Gb/s. The difference comes from a short deck that lane.py runs at the
same corner, with both on their own vdd and fed by the same 1 Gb/s data and bench clocks, so
their clock-net power stays out of it (it is already in the lane's clock load).

The pad baseline is the mean of v(pad_p) - v(pad_n) over one whole PRBS7 period of the
compared bits, taken at the slicer's latency. A longer span would add the pattern's own
imbalance, up to about 10 mV.

Printed figures
---------------

=====================  ===================================================================
Figure                 Meaning
=====================  ===================================================================
errors                 bit errors at the sixteen streams and at stream 0's TSPC outputs
bits_compared          bits compared there, at least 127
errors_tspc            errors at stream 0's TSPC outputs alone
eye_height_mv          slicer-input eye height, mV differential
eye_width_ui           slicer-input eye width, UI
energy_pj_per_bit      energy per bit as defined above
pad_mean_mv            pad baseline as defined above
bias_settle_ns         time from power-up until both bias lines stay within 1% of their level
cpu_seconds            CPU time of the bench's ngspice runs, the power-up included
=====================  ===================================================================

The bench exits non-zero on any ngspice error, on a missing or short raw file, on a failed
measurement, on a bias line that is not finite and on an unreadable line from the measurement
tool.

Results
-------

Every leaf block is on transistors in these runs, the slicer bank from its extraction and the
rest from the schematic. The figures come from CI's ``signoff run`` on a clean clone of 8dd336d
(run folder ``build/signoff/quillane/spec/lane/<corner>``), each corner with the codes that
training on the model chose there.

=============================  ===========  ===========  ===========
Figure                         typical      slow         fast
=============================  ===========  ===========  ===========
boost, threshold (model)       10, 42       10, 35       13, 45
errors                         0            0            0
bits_compared                  236          236          236
errors_tspc                    0            0            0
eye_height_mv                  426.1        370.8        494.3
eye_width_ui                   0.738        0.802        0.796
model_height_error_pct         6.88         7.86         0.29
model_width_error_pct          1.86         0.93         1.15
mean_one_mv                    259.9        226.1        262.9
model_mean_one_mv              257.7        237.4        254.4
sampling_less_centre_ps        -1.34        0.06         2.02
model_sampling_less_centre_ps  -1.05        -0.13        2.99
sampling_error_ps              0.29         0.19         0.97
energy_pj_per_bit              7.83         7.13         8.51
pad_mean_mv                    1.84         1.91         1.76
bias_settle_ns                 12.42        14.85        11.64
cpu_seconds                    1858         1874         2730
=============================  ===========  ===========  ===========

The bits compared are 224 at the sixteen streams (14 words) and 12 at stream 0's TSPC
outputs. None of this is an error rate: ngspice's devices add no noise in a transient, and
236 bits say nothing about rates below about 1e-2. The row ``sampling_match`` is met at every
corner since the model takes the channel at the pads and the first ctle stage's compression
ahead of the response (``design_notes/lane-sampling-instant.rst``). The bench does not check the
codes against the transistor waveform. On the model, training holds boost two to four codes
below the widest model eye (``design_notes/logic-boost-settle-point.rst``). On fast silicon at
-25 C, where the first ctle stage compresses most, the loop can instead run boost to code 0 and
set boost_at_end, as on the logic bench's compressed sets, so the fast column's boost of 13 need
not be the code that rx_logic holds on the slice there. With the schematic slicer bank the same
bench gave 455.0, 384.3 and 493.6 mV by 0.742, 0.822 and 0.731 UI at boost 10, 11 and 10 (CI
run of 1b7488b).

The CPU time is the whole bench: the block runs (479, 523 and 972 CPU s), training, about
20 ns of power-up with the clock still, 21.9 ns with the clock running, and the short TSPC
power deck. The three corners ran side by side on one thread each, with the model benches
beside them.

.. image:: plots/eye_typical.png

The plot is the slicer-input eye of ``build/signoff/quillane/spec/lane/typical`` (boost 10
and threshold 42 from training, clock phase 10.0 ps), every compared UI folded around the best
sampling phase, with the open span shaded. The flat tops at about +-270 mV show the CTLE's
second stage limiting at the lane's levels. ``make plots`` draws it again from ``make lane``'s
run.

Stand-ins and hand runs
-----------------------

``benches/lane/standins/`` holds one behavioural stand-in for every leaf block, with the same
subcircuit name and ports. They are used only in hand runs, for example::

    python3 benches/lane/lane.py --standins ctle_stage,slicer_bank --dir build/runs/lane_ctle_slicer_standins
    python3 benches/lane/lane.py --standins all --dir build/runs/lane_standins

Under signoff the option is refused. A hand run writes its own header for the corner
(``--corner``), copies the PDK's ``.spiceinit`` beside the deck with one thread, and leaves the
decks, logs, raw files and measurement inputs in its folder. ``--measure-only`` measures the
raw files already in the folder again.

The eye plot is made from a run folder, as ``make plots`` does::

    python3 benches/lane/plot_eye.py build/lane/typical doc/plots/eye_typical.png

It refuses a run whose cells include a stand-in unless it is given a title that says so.

Tests
-----

The measurement tool is built with
``cmake -S model -B build/model && cmake --build build/model && ctest --test-dir build/model``.
Its tests check a synthetic eye with an exactly known height (300 mV) and width (0.875 UI,
edges at 0.625 and 1.5 UI), the same eye run backwards, a flat-topped eye, a wrong-sign bit,
a weak bit early and late in the window, a doubled and an inverted waveform, PRBS7, streams
in the right order, in a wrong order and with two streams swapped, a late stream, the TSPC
sequence, and missing and garbled files. ``python3 -m pytest tests/test_lane.py`` checks
lane.py's own functions (stimulus, clock phase, codes, clock load, raw file reading, bit
reading, the TSPC word reader) and runs the tool on files that the bench writes.
