Model parameters
================

The lane model reads one folder of figures per corner, taken from transistor runs of the leaf
blocks at that corner. ``benches/model/block_runs.py`` makes the folder. The model and lane
command benches call it with every leaf block in ``cell``, so under signoff it works in
``$SIGNOFF_DIR`` and builds its decks on ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. By hand it
writes its own header, as the lane bench does::

    python3 benches/model/block_runs.py --corner typical --out build/blockruns/typical

Either way the folder is ``OUT/params``, the decks and their logs are under ``OUT/runs``, and
``OUT/runs/cpu.txt`` lists the CPU time of every run. Every file is written into a fresh folder
beside ``params`` first, which is renamed into place once complete, so a reader sees the old
folder or the new one and never a part of either. The script prints a few figures as
``name = value`` and exits non-zero if any run fails or any figure can't be read. Among them
is the ngspice CPU time, in all and per kind of run:

=============================  ================================================================
Figure                         Runs
=============================  ================================================================
block_runs_cpu_channel_s       channel at the pads, 12 temperatures, and the open far end
block_runs_cpu_front_end_s     front-end seeds and front end, 3 temperatures
block_runs_cpu_offset_s        16 offset samples
block_runs_cpu_timing_s        clock delay and aperture, 3 temperatures
block_runs_cpu_other_s         thermal rises, noise, clock noise, threshold
block_runs_cpu_seconds         the sum of the five
=============================  ================================================================

Every run below is on the schematic netlists at the corner's process, supplies and passive
corners. Only the temperature changes between the runs at -25, 25 and 85 C. Up to three
ngspice processes run at once, each on one thread.

Runs
----

====================  ===============================  =========================  ============================
File                  Run                              Source                     Load
====================  ===============================  =========================  ============================
channel.txt           AC of the board trace into the   1 V AC EMF, 50 ohm per     input_termination, ctle at
                      receiver, 12 temperatures,       side, 100 nF coupling      code 8, slicer_bank
                      times the pulse's spectrum
frontend_<T>.txt      AC, every boost code, from the   floating 1 V EMF, 50 ohm   slicer_bank, clock standing
                      pads' voltage                    per side
compression_<T>.txt   DC sweep, every boost code,      as the AC                  as the AC
                      also stage1_compression_<T>.txt
sampler.txt, offset   transient, 16 mismatch samples   input ramp, 50 ohm per     HBT pair and 8 fF on each
                                                       side; 8 GHz clock          output
sampler.txt, noise    .noise of the front end and the  as the AC                  as the AC
                      data preamplifier
sampler.txt, jitter   .noise of clock_buffer, and the  bench clock, 50 ohm per    slicer_bank, divider_rank1,
                      edge slope from the transient    side                       24 fF of wire per side
sampler.txt, delay    transient at -25, 25 and 85 C    bench clock as the lane's  as for the jitter
and aperture                                           and 1010 data, 50 ohm per
                                                       side
sampler.txt,          DC, every threshold code         50 ohm per side            clock standing
threshold
====================  ===============================  =========================  ============================

Channel
-------

``channel.txt`` holds the pads' differential voltage for a 1 V EMF pulse, with the receiver in
place. Each side of the pair is one ``channel_trace`` from ``benches/parts/channel.spice``,
driven with half of the EMF through 50 ohm and coupled into the pads through 100 nF, and the
pads carry ``input_termination``, the ctle at code 8 and ``slicer_bank`` with its bias, as in the
lane. The pulse is one UI long with the lane's 25 ps linear ramps (15 ps from 20 to 80 %): it
rises from 0 at t = 0, so sample 0 is the start of the leading ramp and the ramp's centre is
12.5 ps later. The file holds it from -25 to 85 C in 10 K steps, so the trace's own
coefficients act, on the UI/32 grid over 4096 samples (8 ns), which holds the 1.78 ns flight
time and the tail. The pads' impedance moves by under 1.5 ohm over the boost codes, so one code
serves every code.

The pads and the first stage are linear for this pulse, so one AC sweep a temperature gives
it. The sweep takes H, the pads' differential voltage over the differential EMF, at k times
62.5 MHz for k = 1 to 2048 (up to 128 GHz), and once more at 1 MHz. The pulse is the inverse
real DFT, over one period of 16 ns, of H times the trapezoid's own spectrum

    P(f) = UI sinc(f UI) sinc(f t_r) exp(-j pi f (UI + t_r)),  t_r = 25 ps

with the bins above 128 GHz left empty, and its first 4096 samples are kept. The 100 nF
coupling opens the circuit at DC, while an 8 ns record sees it as a short, so the DC bin takes
the real part of H at 1 MHz. The period must exceed the record, or the tail folds back onto the
start. The AC pulse agrees with the transient that it replaced within 3.4e-5 per volt of EMF
at -25, 25 and 85 C at typical (``doc/design_notes/model-channel-ac.rst``). ``make
channel-check`` repeats that comparison at 25 and 85 C.

The pads are far from 100 ohm differential above a few GHz (64 - 49j ohm at 8 GHz at typical),
and their reflection returns from the trace's lumped sections. A pulse into 50 ohm per side,
cascaded with a front end measured from 50 ohm, put the model's pads' crossings 2.4 ps rms away
from the transistor lane's (``doc/design_notes/lane-sampling-instant.rst``). The open far end
and twice the voltage into 50 ohm per side are written beside the folder for reference, as
``channel_open.txt`` and ``channel_matched.txt`` in the same format, from one more deck
(``doc/design_notes/model-channel-open-end.rst``).

Front end
---------

The front-end deck holds ``input_termination``, ``ctle`` and ``slicer_bank`` with
``bias_generator`` and 100 uA of iref, as in the lane. A floating 1 V AC source with 50 ohm on
each side drives the pads, as the AC-coupled channel does, so the pads take their common mode
from the termination's tap and the pad's pole is in the response. The slicer bank's clock
stands at its CML levels through 50 ohm per side, and its threshold code is 0. The boost code
is a deck parameter, set afresh for each code, and the deck starts each CTLE stage's latching
code level shifters at that code's levels. Without that start the operating points at the fast
process and 85 C fell through gmin and source stepping to a transient start, minutes a code.
The start names the shifters' nodes of the schematic.

The AC response is taken from the pads' differential voltage to the slicer input, and a second
one to the middle node between the two ctle stages. The response from the source EMF is kept
for the noise bandwidth. The AC sweep runs from 1 kHz to 64 GHz in 256 equal steps, which puts point k within 1 kHz of
k times 250 MHz. The file therefore has 257 points. The 1-UI pulse has a null at 16 GHz, and the
channel's pulse spectrum above it stays below 1e-4 of its DC value, so the response above
64 GHz does not reach the model.

ngspice's AC of the kit's HBTs drives their thermal nodes with the wrong sign
(``doc/design_notes/model-thermal-ac.rst``). Every AC, noise and DC-sweep run therefore holds
each HBT's thermal node at its rise in an operating point at code 0 and the corner's own
temperature, taken first. The circuit is then isothermal, as the signal sees it above the
thermal corner of about 30 MHz. The rises follow the bias currents and change by at most 0.5 K
between -25 and 85 C, so the runs at the other two temperatures hold the same values. This
also lets the fast process at 85 C converge, where the free operating point ends with its
thermal nodes at NaN.

Compression
-----------

The same deck sweeps the differential EMF from -0.6 to +0.6 V in 25 mV steps at every code and
records the pads' voltage, the middle node and the slicer input. The first ctle stage limits
ahead of its own dynamics, so the model applies its DC transfer before the front end's
response. ``stage1_compression_<T>.txt`` holds that transfer: ``x`` is the pads' voltage, ``y``
the middle node over G1, and ``gain`` is G1, the AC response from the pads to the middle node at
1 kHz. In ``compression_<T>.txt`` ``gain`` is G, the response from the pads to the slicer input
at 1 kHz, ``x`` is G times the middle node over G1 (the linear prediction at the slicer input)
and ``y`` the slicer input. Each run fails unless the DC sweep's slope through zero agrees with
its AC gain within 3 %, and unless ``bias_tail`` stays between 0.8 and 1.4 V at every point, which
rules out the false operating point that the ctle bench met.

The sweep moves a source of its own in series with the AC source, along a path that rises from
zero to +0.6 V, comes back to zero in four steps and falls to -0.6 V. So it starts where the
seed holds (see Solver) and takes one operating point for both signs. The points are put back
in order, and where the path comes back to zero every column must agree with its start within
1 uV (1e-6 of the value above 1 V).

Sampler
-------

**Offset.** The kit has a mismatch section beside every corner section: ``mos_ss_mismatch`` and
``mos_ff_mismatch`` for both MOS libraries, ``res_wcs_mismatch``, ``cap_bcs_mismatch``,
``hbt_wcs_mismatch`` and so on. Each sets the corner's global shifts and then loads the same
``*_mod_mismatch.lib`` files, where every instance draws its own values with ``agauss``
(emitter area at 10 % sigma for npn13G2, threshold, mobility, width and length for MOS, sheet
resistance for resistors). The local spread is therefore the same at every corner. The diode
library has no such section. Signoff draws a sample by loading these sections and setting
``.option seed``, with seeds 1 to 16 for a row of 16 samples, and the block runs do the same
from the corner's header. The draws follow the order in which the deck instantiates its
devices.

Each sample runs the slicer bank with its bias generator at 8 GHz and ramps the input from -20
to +20 mV and back at 2.5 mV a clock period, so each trip point has a resolution of 2.5 mV and
each offset, the mean of the two trips, about 1.25 mV. The trips are read with
``tools/slicer/slicer_check.py``, as in the offset bench. For each sample the offset of the
sampler with the larger magnitude is taken with its sign, and ``offset_v`` is the magnitude of
their mean plus three times their sample standard deviation.

The offset bench ramps ten times slower. Two samples at typical were run both ways
(a hand edit of the offset deck that the tree does not keep, schematic). Sample 12 gave the same offsets within 0.2 mV, but
sample 2 gave 0.9 mV (even) and 1.6 mV (odd) more on the fast ramp, with both trips raised,
which is more than the step explains. A likely reason is the self-heating, whose 5 ns time
constant is 40 clock periods: on the slow ramp the latches' temperatures follow the long runs
of equal decisions, and on the fast one they do not. The figure here is the fast ramp's.

**Window.** ``window_v`` is the mean, over both data samplers in all 16 samples, of the
magnitude of the up trip less the down trip. A sampler whose last decision was a 0 trips that
much higher than one whose last was a 1, so a bit needs half of it beyond the offset to be safe,
which is what the model's window does. The latch's own metastable window is not measured
separately.

**Noise.** ``.noise`` runs with the sparse solver, because KLU gives wrong noise. The front
end's output noise at the slicer input is taken at codes 0, 5, 10 and 15, each integrated from
1 MHz to twice that code's bandwidth, where the bandwidth is the frequency above the peak at
which the AC response falls to 1/sqrt(2) of its peak. The source resistors stay noisy, as the
channel's are. The largest of the four is added in power to the data preamplifier's own noise,
which is its output noise referred back to the slicer input less the front end's share, at
code 0 over the same band. The latches behind the preamplifier are not counted.

**Jitter.** The clock noise deck stands the bench clock at zero difference with noiseless
source resistors, because the model adds the bench clock's own jitter. The clock buffer's
output noise at the slicer's clock pins, integrated from 1 MHz to 100 GHz, is divided by the
mean slope of the clock pins' crossings in the transient at the corner's temperature.

**Clock delay and aperture.** One transient a temperature, with a 2 ps step limit, runs the
bench clock exactly as the
lane does (1.2 Vppd EMF, 50 ohm per side, 25 ps ramps) into ``clock_buffer``, loaded by
``slicer_bank`` and ``divider_rank1`` over 24 fF of wire per side. ``clock_delay_s`` is the mean
delay from the source's differential crossings to the clock pins' crossings, rising and falling
edges alike. The data input is a 1010 pattern of 0.5 Vppd EMF from 50 ohm per side with the
lane's ramps, and each edge comes 0.5 ps later against the clock than the one before, so each
sampler sees its data crossing walk through its sampling instant in 1 ps steps. For each
decision the nearest data crossing at the slicer's input pins is compared with the deciding
clock-pin crossing. The sampling instant is the midpoint between the latest crossing that still
reached the decision and the earliest that did not, and the run fails if the two sets overlap.
``aperture_s`` is the mean of the even sampler (rising clock) and the odd sampler (falling
clock). So the model's sampling instant, the bench clock's phase plus both figures, is the
mean of the two samplers' instants, as the lane measures from all its clock-pin crossings.

**Threshold.** The DAC's code only moves a current between the error preamplifier's loads, so
the preamplifier's output is its code-0 transfer plus a step per code. One DC sweep takes the
output at every code with the input at zero, another the transfer at code 0 from -0.1 to 0.6 V
in 5 mV steps, and each code's level is the input at the slicer's pins where the transfer meets
minus its step. A direct sweep at code 63 must agree within 1 mV. The error latch's own offset
is not included. The slicer bench's transient trip points (199.9 and 399.3 mV at codes 32 and
63, typical) lie about 1 mV above these levels.

Solver
------

From the bias hints alone no operating point of these decks converges by plain Newton
iterations, and each takes gmin stepping, 1.3 to 4.4 s of CPU, more at -25 C, where the dynamic
kind fails for every code and the true kind takes over. The front end's decks therefore share a
seed. At each of -25, 25 and 85 C one operating point of the front-end circuit at code 8, with
the thermal holds, is solved first (``runs/seed_<T>/nodes.txt``). The front-end, noise and
channel decks then start every operating point with a ``.nodeset`` of every named node at that
solution. The held thermal nodes, the boost pins and the CTLE's code level shifters are left
out, since the shifters have their own start per code, and so are the floating source's nodes.
The channel decks between those temperatures take the seeds interpolated linearly. With the
clock standing, each of the slicer bank's latches has a balanced solution beside its two
settled ones, and the seed may hold any of them. From a seed whose data latches had settled,
no start converged at 55 to 85 C on one extraction of the drawn block, and from the same seed
with every latch pair at its mean the front end at 85 C converged directly, so the start takes
the means. At typical, with the slicer
bank's neutralizing capacitors as cap_cmim, every seeded operating point then converged by
Newton iterations alone. With npn13G2 as the neutralizing devices none did, and each fell back
to gmin stepping as before (``doc/design_notes/model-operating-point-cost.rst``). A start that
does not hold costs time only. The latches' state moves the front end's responses by under
1e-4 of their peak. A failed operating point runs the deck once more without any ``.nodeset``
line.

A DC sweep started at -0.6 V, far from the seed, fell back to gmin stepping at 12 to 13 of the
16 codes at -25 and 85 C, which is why the sweep starts at zero.

A transient whose step collapses at a clock edge, as at a few seeds and corners, is run once
more with a tighter step limit, 2 ps in place of 10 ps for the offsets and 1 ps in place of
2 ps for the clock delay. A 10 ps limit gave the same decisions as 1 ps in one offset sample at
typical. In the clock delay run a 5 ps limit flattened the clock pins' edges by 12 % and moved
the delay and the aperture by 0.3 ps each in opposite directions, so that run keeps 2 ps.

Results
-------

All figures are from the block runs of CI's model bench on a clean clone of ddc24de, folders
``build/signoff/quillane/spec/model/<corner>/params``, with the slicer bank's extraction and
every other block's schematic.

==========================================  =========  =========  =========
Figure                                      typical    slow       fast
==========================================  =========  =========  =========
offset_v, mV                                15.3       18.8       11.1
mean of the worse sampler, mV               2.11       1.87       2.24
sigma of the worse sampler, mV              4.38       5.63       2.95
noise_v_rms, mV                             1.27       1.20       1.36
front end's share, at code 15, mV           1.3        1.2        1.3
data preamplifier's share, mV               0.23       0.26       0.20
noise band, GHz                             41.2       34.7       49.5
clock_jitter_added_s_rms, fs                54.4       54.2       55.8
window_v, mV                                1.46       2.57       1.25
clock_delay_s at -25 C, ps                  7.69       8.77       6.69
clock_delay_s at 25 C, ps                   8.00       9.15       6.93
clock_delay_s at 85 C, ps                   8.37       9.61       7.21
aperture_s at -25 C, ps                     1.38       2.00       -0.32
aperture_s at 25 C, ps                      2.09       3.13       1.46
aperture_s at 85 C, ps                      3.25       4.71       3.70
threshold_v at code 1, mV                   6.2        6.7        5.7
threshold_v at code 32, mV                  198.4      216.0      182.7
threshold_v at code 63, mV                  397.4      433.3      365.6
==========================================  =========  =========  =========

The clock's rising crossings reach the pins about 1.4 ps later than its falling ones at every
corner and temperature (8.67 and 7.32 ps at typical and 25 C), and the odd sampler's instant
lies up to 3.9 ps before the even one's, most at fast and -25 C. Both figures above are the
means of the two.

Small-signal gains at 25 C from the pads' voltage to the slicer input (G, ``gain`` in
``compression_25.txt``) and to the middle node between the ctle stages (G1, ``gain`` in
``stage1_compression_25.txt``), and the slicer input at the end of the DC sweep (0.6 V of EMF,
which puts 300, 312 and 287 mV on the pads at typical, slow and fast):

=====  =======  =======  =======  =======  =======  =======  ========  ========  ========
Code   G,       G,       G,       G1,      G1,      G1,      End,      End,      End,
       typical  slow     fast     typical  slow     fast     typical,  slow, mV  fast, mV
                                                             mV
=====  =======  =======  =======  =======  =======  =======  ========  ========  ========
0      3.427    3.007    3.769    1.852    1.738    1.939    267       279       250
1      3.312    2.905    3.644    1.821    1.710    1.907    267       279       250
2      3.191    2.799    3.513    1.788    1.680    1.873    267       279       250
3      3.065    2.688    3.376    1.754    1.648    1.837    266       279       250
4      2.933    2.572    3.233    1.717    1.613    1.798    266       279       249
5      2.795    2.451    3.083    1.677    1.577    1.756    266       278       249
6      2.651    2.325    2.926    1.634    1.537    1.712    266       278       249
7      2.500    2.192    2.761    1.588    1.494    1.663    266       278       249
8      2.342    2.054    2.589    1.538    1.448    1.611    265       277       248
9      2.177    1.910    2.408    1.484    1.399    1.555    264       276       248
10     2.005    1.759    2.219    1.425    1.344    1.493    264       275       247
11     1.825    1.602    2.022    1.361    1.285    1.426    262       273       246
12     1.639    1.439    1.816    1.291    1.220    1.352    260       270       245
13     1.445    1.271    1.602    1.214    1.149    1.271    256       264       242
14     1.246    1.097    1.382    1.129    1.070    1.181    249       255       237
15     1.043    0.920    1.156    1.034    0.982    1.082    237       239       227
=====  =======  =======  =======  =======  =======  =======  ========  ========  ========

The output at the end of the sweep is the limit for the low codes, while at codes 14 and 15 the
front end is still short of it there. G is about twice the gain from the EMF, since the pads
see about half of it.

The offset exceeds the design target of 8 mV at three sigma at every corner, most at slow
(``doc/design_notes/model-sampler-offset.rst``).

The block runs took 2093 s of CPU at typical, 2018 s at slow and 2200 s at fast in CI, five to
six times the 6 minutes they were given (``doc/design_notes/model-operating-point-cost.rst``),
with the channel at the pads by transient and every operating point by gmin stepping. Two hand
runs at typical, on the extracted slicer bank with its 18 neutralizing npn13G2 replaced by
cap_cmim and every other block's schematic, show the split before and after the channel's AC
sweep and the seeded operating points (folders ``build/runs/blockruns_before_typical`` and
``build/runs/blockruns_after_typical``, ``runs/cpu.txt`` in each):

==========================  ======  =====
CPU seconds, typical        Before  After
==========================  ======  =====
channel                     975.2   54.4
front end                   487.9   111.1
offsets                     177.3   157.8
clock delay and aperture    89.1    80.3
other                       33.5    27.0
total                       1763.0  430.6
==========================  ======  =====

The offset and clock-delay decks did not change, and their CPU moves by up to 25 % with the
machine's load. Every parameter file but ``channel.txt`` agrees between before and after
within 2.2e-4 (``frontend_m25.txt``, 4.1e-5 of the response's peak), and the compression tables
within 2.5e-8 V. An interim extraction of the drawn block with the cap_cmim neutralization
gave 402.7 s (``build/runs/blockruns_after_drawn0931_typical``).

Tests
-----

``tests/test_block_runs.py`` checks the measurement helpers with known answers: header edits,
the walk and ramp plans, crossings and delays, the sampling instant walked either way and its
refusal of overlapping or unpassed decisions, the bandwidth of a pole and of a peak, the
compression's gain check, white-noise integration, the preamplifier's own noise, the worse
offset with the samplers in either order and with both signs, trip points from a synthetic
ramp, the threshold inversion, the thermal rises, the file formats, the folder swap, and
ngspice logs that must fail. The channel's pulse from a response must give back the trapezoid
for a flat response, shift it by exactly a whole-sample delay, halve it for a gain of 0.5 and
follow the causal step response of one pole, and must refuse a period shorter than the record.
The seeds' listing, the nodes they leave out, their interpolation, the sweep's path and its
return to zero, and the CPU split have their own cases, as have the peak and post-cursors that the
channel check compares. Garbled, ragged and missing inputs must raise.
