Lane model
==========

The lane model is a C++ bit-by-bit simulator of the whole receive path around the Verilated
rx_logic. It sends PRBS7 through the bench transmitter, the board channel and the front end,
slices every bit with the data sampler's offset, noise and window, takes the error samples that
the decimator keeps, and hands the logic its 64 data and 4 error bits every 250 MHz cycle. The
boost and threshold codes that the logic returns act on the next cycle, so both loops close
around the model. Every parameter comes from the block runs of one corner, in the folder format
that ``make`` writes under ``build/blockruns/<corner>/params``.

The model lives in ``model/``: the library ``quillane_link`` (parameters, transmitter, channel,
front end, windows and the error-rate estimate), ``quillane_lane`` (the lane with the logic,
ramps and training) and the program ``quillane-model``.

Signal path
-----------

The transmitter sends the differential EMF v[k] = A (b[k] - alpha b[k-1]) behind 50 ohm per
side, with b = +-1, alpha = (r - 1) / (r + 1) for r = 10^(3.5/20), so alpha = 0.1988, and
A = 0.8 V / (1 + alpha), so a transition bit reaches 0.8 V. These are the lane bench's own
levels. Bit k's boundary ramp (25 ps, linear) is centred on k UI.

The channel is held as FIR states at -25, -15 ... 85 C, one pulse response per state from
``channel.txt``: the differential voltage at the pads for a 1 V EMF pulse one UI long, sent
from 50 ohm per side through the trace and the board coupling into the receiver (termination,
CTLE at code 8 and the slicer bank), sampled at UI/32 from the start of its leading ramp. The
block runs take it from an AC sweep of that circuit times the pulse's own spectrum. The pads'
impedance moves by under 1.5 ohm over the boost codes, so one code serves every code. At a
temperature T between states T_i and T_(i+1) the pulse is

    c(T) = (1 - w) c_i + w c_(i+1),  w = (T - T_i) / (T_(i+1) - T_i)

so the output moves continuously with T and equals each state at its own temperature.

The front end is one AC response per boost code at -25, 25 and 85 C, from the pads'
differential voltage to the slicer input, on a uniform grid of
df = 1 / (2048 UI/32). We turn each into 2048 taps at UI/32 with our own inverse real DFT:

    g[n] = (1/N) [ Re H_0 + sum_(k=1)^(K-1) 2 Re(H_k e^(j 2 pi k n / N)) ],  N = 2048

with the points above K taken as zero (a Nyquist point, if given, counts once). The last 128
taps of the period are read as times before zero, where the band edge leaves some ringing.
At a channel state T_i the front end's taps are interpolated linearly between the two nearest
of -25, 25 and 85 C, and the cascade p_(i,code) = c_i * g(T_i, code) is one pulse per state and
code, computed when first used. Both ends of a pulse are trimmed where its samples lie below
1e-7 of its peak.

The transistor CTLE limits near +-265 mV. Its first stage limits ahead of its own dynamics,
so the front end is that stage's static DC transfer on the pads' voltage, the linear response
and a static compression of the result. ``stage1_compression_*.txt`` gives h, the first stage's
DC transfer over its small-signal gain G1 (the middle node between the stages over G1, against
the pads' voltage). ``compression_*.txt`` gives f, the slicer input against G times the middle
node over G1, with G the front end's small-signal gain. Both come from one DC sweep on
transistors, are read piecewise linearly between the points and along the end segments beyond
them, and mix the curves of the two nearest block temperatures linearly. The slicer input is
then

    y(t) = f_(T,code)( sum_m g_(T,code)(m) h_(T,code)( pad(t - m UI/32) ) )
    pad(t) = sum_k v[k] c_T(t - k UI + 12.5 ps)

Without the first stage's compression this is the linear cascade p = c * g followed by f, and
the programs print the largest mismatch between the front end's lowest AC point and f's gain,
since f follows the linear part only if they agree.

Because h acts before g, the slicer input is no sum of pulses. For each channel state and code
the model computes one PRBS7 period of its argument on the UI/32 grid: the pads' voltage of
the repeated pattern, h at the state's temperature, and the circular convolution with g at that
temperature. Every window and eye is read from these periods, mixed between the two nearest
states as the channel is. ``doc/design_notes/lane-sampling-instant.rst`` gives the comparison
with transistors that chose this form.

Sampling and the logic
----------------------

The sampling instant is phase + clock_delay(T) + aperture(T) (plus whole UIs), with both delays
from ``sampler.txt`` interpolated linearly between -25, 25 and 85 C. The phase is the bench
clock's rising crossing after the start of a transmitted bit, the lane bench's CLOCK_PHASE. The
bit decided at an instant (the cursor) is the one whose pulse is largest there, found once at
the start temperature and code 8 and then held, so received bit r decides transmitted bit
r - cursor for the whole run.

Every data decision adds the sampler's offset with a positive sign, a Gaussian draw of
sigma^2 = noise^2 + (jitter y')^2 and the sensitivity window: an input within w/2 of zero gives
a random bit. The jitter is the root sum square of the bench transmitter's 0.3 ps, the bench
clock's 0.3 ps and the clock buffer's added jitter. A decision more than 8 sigma clear of its
window is taken without a draw. The error sampler compares y plus its own draw with the
threshold DAC's level, ``threshold_v`` of the code that the logic holds, for the even bits
16n + 14 only, one in 16 as the decimator keeps them. Noise and jitter come from a xoshiro256**
generator with a fixed seed (``--seed``, default 1).

One 250 MHz cycle m hands the logic these bits:

=====================  ==============================  ==========================================
Port bits              Serial bits                     Note
=====================  ==============================  ==========================================
data_in[4 s + j]       b(64 m + 16 j + s)              streams s = 0 to 14, TSPC outputs j = 0 to 3
data_in[60 + j]        b(64 m + 16 j - 1)              stream 15, the bit before stream 0's
error_in[j]            e(64 m + 16 j + 14)             error sample of the even bit on stream 14
=====================  ==============================  ==========================================

The inputs are set, clk250 rises and falls, and the logic captures them on the falling edge.
A cycle's bits reach the logic in the same cycle, so the model leaves out the latency of the
demux tree and the TSPC stages (0.7 to 1.7 ns, ``doc/stream_map.rst``), and the loops see the
effect of a new code somewhat sooner than in the slice.
Registers are read and written over APB on the word clock while the lane keeps running, so a
register access costs a few word-clock cycles of bits. Reset is held for four cycles and the
lane then runs until the word-clock domain has left reset.

The decisions and error samples come from a table of y, its sigma and a sure-decision flag for
each of the 127 bits of the PRBS7 period, at the current boost code and temperature. The table
is built again when boost changes or the temperature has moved 0.01 C since it was built
(1,000 bits of a ramp), so the slicer input moves in steps of about 10 uV on a ramp.

Error-rate estimate and margin
------------------------------

Each window is one PRBS7 period of received bits. Its estimate is

    E = max over s = +1, -1 of (1/127) sum_k Q( (b[k] (y_k - s v_os) - w/2) / sigma_k )

with b[k] the sent bit as +-1, y_k the noiseless slicer input at the sampling instant and
sigma_k^2 = noise^2 + (jitter y'_k)^2, y'_k being the local slope of the compressed waveform. A
bit on the wrong side of the threshold therefore adds at least 0.5/127, and the offset counts
with its worse sign.

The margin is signed. When E at the sampling instant is at most 1e-12, it is the distance to
the nearer phase, earlier or later, where E rises above 1e-12. When E at the instant is
already above 1e-12, it is minus the distance to the nearer phase where E meets 1e-12 (minus one
UI if none does). The bit association stays that of the instant while the phase moves. The
search walks out in steps of UI/64 from the instant (or from the crossings found last at the
same code) and bisects the last step seven times.

A window's y_k at any phase comes from windows on the UI/32 grid of the state's period, built
once per channel state, code and grid point and kept. The window at any phase and temperature
is the linear interpolation between the grid windows of the two nearest states and grid points,
and the slope is their difference over one grid step.

We use the fact that the pattern repeats while the codes and the temperature are nearly
constant: a window's figures depend only on its boost code and temperature, and they are
evaluated once for each boost code at each temperature rounded to 0.1 C (10,000 bits of a
ramp, about 79 windows) and reused by every 250 MHz cycle that runs with that code near that
temperature. A ramp's figures are the worst estimate and the least margin over the cycles from
LOCKED on. On the synthetic test set, steps of 0.02 and 0.01 C moved the least margin of the
cold-start leg by less than 1e-4 UI.

Ramps
-----

``quillane-model ramps`` runs four ramps at one corner: a cold start at -25 C and a hot start
at 85 C, each with boost adapting and with boost frozen. A ramp holds its start temperature
from reset until the logic reports LOCKED, FAILED or NO_SIGNAL (or 400,000 words pass, which is
more than the sum of the logic's time-outs). From LOCKED on it counts its figures, freezes
boost through the control register if it is a frozen ramp, runs to the other end at 100,000
bits per C and comes back, 22 million bits in all. A ramp that never reaches LOCKED, or leaves
it, prints log10 BER 0 and margin -0.5 UI together with its state and failure cause, so it can
never pass.

==============================  ===============================================================
Printed                         Meaning
==============================  ===============================================================
model_offset_mv                 offset applied with both signs, ``offset_v`` of the corner
model_noise_mv_rms              noise at the slicer input, ``noise_v_rms``
model_jitter_ps_rms             transmitter, clock and clock buffer in quadrature
model_window_mv                 sensitivity window of the data sampler
ramp_log10_ber                  log10 of the worst estimate, cold start, boost adapting (floor -300)
ramp_margin_ui                  least signed margin, cold start, boost adapting
ramp_state                      state at the end of that ramp (5 is LOCKED)
ramp_failure_cause              the logic's failure cause (0 none)
ramp_<start>_<boost>_...        the same figures of cold_frozen, hot_adapting and hot_frozen
ramp_<start>_dither_cost_ui     least margin over the first 1 C after LOCKED, frozen less adapting
ramp_<start>_dither_spread_ui   widest spread of margins within one 1 C bin of the adapting ramp
ramp_decision_errors            decisions that differ from the sent bits, cold adapting ramp
ramp_bits_decided               bits decided from LOCKED on in that ramp
ramp_bits_per_second            bits of all four ramps over their wall time, training included
==============================  ===============================================================

Both adapting and frozen ramps start from the same seed, so they reach LOCKED with the same
codes, and the first degree after LOCKED isolates what the boost dither costs (D13). The
spread within a bin holds the dither and the bin's own drift. The per-ramp lines on stderr give
the word of LOCKED, the codes, the boost range, where the worst figures fell and the checker's
errored and checked words. ``--trace FILE`` writes every change of state or code during
training and a line every 0.1 C of the ramps (bits, words, temperature, state, boost,
threshold, log10 estimate, margin in UI).

Training, eyes and the phase
----------------------------

``quillane-model train`` trains at one temperature until LOCKED and then runs a span (65,536
words unless ``--span-words`` says otherwise), counting the words held at each (boost,
threshold) pair. It lists each pair with the model eye of its boost code and picks the boost
code with the smallest eye height (M4), with the threshold held longest at that code. It prints
the chosen codes, the eye height and width, the mean +1 level and the sampling instant less the
eye centre. ``--trace`` writes the codes against words for a training plot.

Before the visited codes, ``train`` prints the signed 1e-12 margin of each of the 16 boost codes
at the training temperature, ``train_margin_boost_<code>_ui``. These are the margins that the
ramps count (``Lane::figures_at``), at the fixed sampling instant with the same offset, noise,
jitter and window, so they do not depend on the threshold code.

The model bench trains at -25, 25 and 85 C as above and prints two figures from each run. The
first, ``boost_from_best_codes``, is the distance from the boost code held longest in LOCKED to
the code of the widest model eye (row ``settled_boost``). The second, ``margin_shortfall_ui``, is
the largest amount by which the margin of any boost code visited in LOCKED over the span falls
short of the best of the 16 codes' margins (row ``settled_margin``, at most 0.02 UI). It is
taken as the best margin less the visited code's, and the bench prints it for each
temperature as well (``margin_shortfall_cold_ui``, ``_room_ui``, ``_hot_ui``), with the visited
codes, the worst of them and the best code on stderr. A code visited for a few words counts as
much as the settled one, because the ramps count it too. We judge the margin rather than the
code number because the margin is flat near its best, and the CTLE's delay moves with boost, so
the widest eye need not give the most margin at the fixed instant. A temperature at which
training does not hold LOCKED gives a shortfall of 1 UI.

Every eye is the noiseless compressed waveform of three PRBS7 periods on the UI/32 grid,
measured by ``measure_eye`` (``model/src/eye.hpp``) over the middle period with a delay scan of
one UI either side of the sampling instant. The mean +1 level is the mean of y over the +1 bits
at the sampling instant (M1). The sampling instant less the eye centre is the instant's delay
after the start of its bit less the midpoint of the eye's left and right edges, modulo one UI in
(-UI/2, UI/2] (M3). ``quillane-model eye`` writes the same waveform as an eye file that
``quillane-measure eye`` reads.

``quillane-model phase-scan`` takes ``--params`` once per corner and a list of phases, runs the
cold-start adapting ramp (or ``--ramps all``) at each, and prints each phase's least margin
per corner and over all corners, and the phase with the largest least margin (R2).

=================================================================  ==============================
Command                                                            Prints
=================================================================  ==============================
``quillane-model ramps --params DIR --phase-s P [--trace F]``      the table above
``quillane-model train --params DIR --temp-c T --phase-s P``       train_*, model_eye_*,
``[--span-words N] [--trace F]``                                   model_mean_one_mv,
                                                                   model_sampling_less_centre_ps
``quillane-model eye --params DIR --temp-c T --boost B``           model_eye_*, mean +1 level,
``--threshold TH --phase-s P --out F``                             instant less centre, DAC level
``quillane-model phase-scan --params DIR... --phases-s P1,P2``     phase_scan_best_phase_ps,
                                                                   phase_scan_least_margin_ui
=================================================================  ==============================

A program that cannot read its parameters, or meets a missing, repeated or unknown key or a
value that is not a finite number, stops with exit status 1 and prints no figure.

For the logic's bench
---------------------

``model/src/lane.hpp`` holds the class ``Lane``: it steps the lane by cycles (64 bits), words
or bits, sets the temperature, reads and writes the registers over APB (start codes, freeze,
status), and gives the state, the codes, the word and each decided and sent bit. ``runs.hpp``
gives ``model_eye`` for a sweep of the 16 codes, ``train`` and ``run_ramp``. The CMake file
adds ``model/logic_bench`` when it holds a ``CMakeLists.txt``. rx_logic is Verilated from
``rtl/*.sv`` into the library ``rx_logic_verilated``, which only ``quillane_lane`` links.

Speed
-----

Everything builds with -O2 and without -march=native. The figures are under Results.

Tests
-----

``ctest`` in the build folder runs the known answers: the inverse DFT against a whole-sample
delay and an 8 GHz RC pole, the channel states' interpolation (the midpoint is the mean and
nothing jumps at a state), the compression table and its mixing between temperatures, the
windows of a state's period for a pulse with a pre-cursor, read between grid points and one UI
apart across the period's wrap, a first stage that clips the pads at 0.5 V ahead of the front
end's gain, the eye layout of a period, the transmitter's levels, the mapping of contract bits onto
rx_logic's ports with unequal patterns, and the error-rate cases: a wrong-sign bit in a PRBS7
period (at least 1/127), an offset of half the eye height on each sign (0.5 at the decision),
a margin that turns negative as the eye moves off the phase, sigma from noise, jitter and both
(a factor of 2 fails), and the worse offset sign in both orders. The readers must throw on a
missing folder, a missing first-stage file and on garbled, short, repeated and unknown records
of every file. With the logic
in the loop, the lane must lock on the synthetic set, put out words that follow the PRBS7
recurrence, hold a frozen boost, and print failing figures for a lane without signal.

The synthetic parameter set in ``tests/cases/model/synthetic`` comes from
``tests/cases/model/make_params.py``: a causal lossy line with a skin term and one pole (12.3
to 16 dB at 8 GHz over temperature), a front end with one zero and three poles whose peaking
rises by 0.8 dB a code, a tanh compression near 290 mV and a plain sampler. Its first stage
passes the pads' voltage unchanged (``tests/cases/model/make_stage1.py``). Its figures test
the model and say nothing about the design.

Results
-------

Every figure here is a model figure from CI's ``signoff run`` (bench ``model``, run folder
``build/signoff/quillane/spec/model/<corner>``, clean clone of ddc24de), with seed 1, the clock
phase of 10.0 ps in ``benches/clock_phase.txt`` and the parameters from that run's own block
runs (every block on transistors, schematic, with the slicer bank's extraction).

=================================  ==============  ==============  ==============
Figure                             typical         slow            fast
=================================  ==============  ==============  ==============
model_offset_mv                    15.256          18.771          11.099
model_noise_mv_rms                 1.2709          1.1991          1.3571
model_jitter_ps_rms                0.4277          0.4277          0.4279
model_window_mv                    1.4625          2.5684          1.2506
ramp_log10_ber                     -300 (floor)    -300 (floor)    -300 (floor)
ramp_margin_ui                     0.2839          0.2919          0.2741
ramp_cold_frozen_margin_ui         0.2839          0.2907          0.278
ramp_hot_adapting_margin_ui        0.284           0.2916          0.2742
ramp_hot_frozen_margin_ui          0.3034          0.3119          0.278
ramp_cold_dither_cost_ui           0               0               0.0146
ramp_hot_dither_cost_ui            0.0243          0.0152          0.0038
ramp_decision_errors               0 of 2.2e7      0 of 2.2e7      0 of 2.2e7
boost_from_best_codes              4               2               3
=================================  ==============  ==============  ==============

Every ramp reaches LOCKED and holds it. The dither costs are the least margin over the first
1 C after LOCKED with boost frozen less that with boost adapting, so the dither of the
sign-sign loop costs at most 0.024 UI. With the drawn slicer bank the cold start with boost frozen is no worse than with it
adapting at typical and slow, and 0.004 UI better at fast. The estimate stays below the
printed floor of 1e-300 over every ramp. At slow and 85 C, the eye row's own condition, the
least margin is 0.292 UI against the 0.15 UI row. The settled boost lies two to four codes below
the widest model eye, so the project's row ``settled_boost`` is missed
(``design_notes/logic-boost-settle-point.rst``).

.. image:: plots/training_slow.png

.. image:: plots/margin_slow.png

The plots come from ``tools/model/plot_ramps.py --run build/signoff/quillane`` on CI's model
run at slow (``make plots`` draws them from a run of its own). The training trace shows the
cold start: reset, DETECT and THRESHOLD within a few thousand words, then LOCKED with boost
dithering between 9 and 10 and reaching 11 only near 85 C, and the threshold following the +1
level down as the board warms. Boost moves by about one code over the whole ramp at slow,
since rsil's temperature coefficient raises the CTLE's peaking as the channel's loss rises.

Margin of the visited codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The row ``settled_margin`` was run at typical only, by hand, with ``signoff sim
signoff/quillane.toml model --corner typical --out build/runs/model_settled_margin`` (model, on
that run's own block runs, schematic with the slicer bank's extraction, clock phase 10.0 ps,
seed 1). Slow and fast were not run.

=======  ====================  ===============  =============  ==================
Temp     Visited boost codes   Best code (UI)   Worst visited  Shortfall
=======  ====================  ===============  =============  ==================
-25 C    9, 10, 11             10 (0.3156)      9 (0.2873)     0.0283 UI
25 C     10, 11                11 (0.3236)      10 (0.2873)    0.0363 UI
85 C     10, 11                11 (0.3101)      10 (0.2863)    0.0238 UI
=======  ====================  ===============  =============  ==================

``margin_shortfall_ui`` is 0.0363 UI against the row's 0.02 UI, so the row is missed at typical
and stays on the pending list. The code held longest in LOCKED is the best code at every
temperature (10, 11 and 11), so the settle point itself is where the row wants it. The miss comes
from the sign-sign dither of one code, which also visits the code below the best (4,275, 16,370
and 1,808 of the 65,536 words). The margin falls by 0.024 to 0.036 UI from the best code to the
code below it and by only 0.003 to 0.011 UI to the code above, so each visit below costs more
than the row allows. The same run printed ``boost_from_best_codes`` = 4 and ``ramp_margin_ui`` =
0.282.

Speed of these runs
~~~~~~~~~~~~~~~~~~~

With the logic in the loop the four ramps ran at 1.58e7, 1.57e7 and 1.73e7 bits per second at
typical, slow and fast (``quillane-model ramps`` on ``build/signoff/quillane/spec/model/<corner>/params``,
one thread of an idle 2.0 GHz Xeon, training included). Under CI's load, with every core
busy and other ngspice runs beside it, the same runs gave 5.2e6 to 1.4e7.

The phase scan that chose 10.0 ps (``make phase`` on the block-run folders of ``build/phase``,
schematic with the slicer bank's extraction, 2 mA data preamplifier) is recorded in
``benches/clock_phase.txt``. Its least margin over the three corners is 0.2741 UI there, and it
stays above 0.15 UI from -2.5 ps to 17.5 ps.
