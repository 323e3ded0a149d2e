Logic bench
===========

The logic bench runs ``rx_logic`` in closed loop on the lane model. The Verilated RTL takes its
data and error bits from the model every 250 MHz cycle and returns its boost and threshold codes,
so both sign-sign loops, the sequencer and the PRBS7 checker work on a simulated board channel,
CTLE and slicer, as they will on the slice. Each case trains the logic from reset, drives it into
one situation and checks what it does. The bench prints one line per check and ends with its
totals. The ``logic`` rows of the sign-off hold the failed checks at 0 and the cases at 6 or more.

The cases on the compressed parameter sets (below) judge the settle point by margin, which the
loop does not meet yet. They are a listed miss: their failures are counted apart and no row holds
them.

The bench is the program ``quillane-logic-bench``, built from ``model/logic_bench/`` with the
model. ``benches/logic/logic.py`` is the command that sign-off runs. It refuses a missing or
out-of-date program, runs it on the parameter sets in ``tests/cases/logic_bench``, runs the
Icarus reset test (``benches/logic/reset_test.py``) and prints these figures:

==============================  ==============================================================
Figure                          Meaning
==============================  ==============================================================
failures                        failed checks outside the compressed cases
cases                           cases run outside the compressed cases
reset_unknown_outputs           outputs of rx_logic ever unknown after reset in Icarus
compressed_failures             failed checks of the compressed cases
compressed_cases                compressed cases run
compressed_margin_shortfall_ui  largest margin shortfall of a boost code visited in LOCKED,
                                over all compressed cases, in UI
==============================  ==============================================================

Every failed check goes to the error output, those of the compressed cases marked as a listed
miss. A crash, a non-zero exit, an unreadable line, a missing or repeated total, totals that
disagree with the check lines, or a run without a judged compressed case make the command exit
non-zero without figures. A compressed span that could not be judged (no LOCKED, or LOCKED left
during it) counts as a shortfall of 1 UI. The bench's whole printout and the reset test's logs
stay in the run folder, ``build/runs/logic_bench`` unless ``--out`` or sign-off's folder says
otherwise. By hand::

    cmake -S model -B build/model_bench -DCMAKE_BUILD_TYPE=Release
    cmake --build build/model_bench -j 2 --target quillane-logic-bench
    build/venv/bin/python3 benches/logic/logic.py --tool build/model_bench/quillane-logic-bench \
        --out build/runs/logic_bench_cases

Model parameters
----------------

The bench does not use the block runs. Its inputs are four synthetic parameter sets in the block
runs' folder format, written by ``tests/cases/logic_bench/make_cases.py`` (1.3 MB together).
``tests/test_logic_bench.py`` checks that the committed files are what the generator writes.

``typical`` is built to look like the slice as the release 0.1 benches measured it:

* The channel is a skin and dielectric loss whose loss at 8 GHz runs from 12.3 dB at -25 C to
  16 dB at 85 C, with 0.73 to 1.10 dB at DC, as the board trace.
* The front end has the ctle bench's peaking per code at typical (2.64 dB at code 0 to
  12.77 dB at code 15), a gain of 12.7 dB at 8 GHz from the pads, the pad's pole and two stage
  poles. We let the peaking rise by 0.006 dB/K, as the degeneration's rsil warms, which is less
  than the channel's loss rises, so the best code rises with temperature. This figure and the
  poles are our choice, not a measurement.
* The compression is y = x / (1 + \|x / L\|^5)^(1/5), with L from 288 mV at code 0 down to 266,
  262 and 250 mV at codes 11, 13 and 15. This knee gives the 246 mV for 320 mV of linear
  prediction that the DC sweep of the ctle circuit gave at code 13. At the lane's levels the
  mean +1 level sits at 82 to 99% of the limit, depending on code and temperature.
* The first stage's compression files hold y = x at every code, so the front end limits only
  after its linear response.
* The sampler has 6 mV of offset, 1.1 mV rms of noise and a 2 mV window (chosen near the
  budget's figures), and the threshold DAC's 64 levels run from 0 to 394 mV.

The noiseless model eye at 25 C and code 13 is 406 mV by 0.840 UI, against 439 mV by 0.842 UI
in the transistor lane at typical with the same code (Lane bench, Results).

``compressed_typical`` and ``compressed_slow`` keep the typical set's channel, linear front end
and sampler, and carry the compression of both ctle stages as the block runs of the typical and
the slow corner measured it. Both stages follow y = x / (1 + \|x / L\|^n)^(1/n). The first stage
acts on the pads' voltage ahead of the response. Its limit L rises with the code, since the
stage's gain falls, and between codes 0 and 15 it moves in dB in proportion to the peaking's rise
from code 0. The second stage limits at the slicer input with one L for every code. The channel
of these sets gives the open far end, twice the pads' voltage, so the generator doubles the first
stage's limits. The generator holds only the numbers of this table. They were fitted for the
least largest error to ``stage1_compression_<T>.txt`` and ``compression_<T>.txt`` of CI's run of
8dd336d (model bench, schematic, ``build/signoff/quillane/spec/model/<corner>/params``), with a
script that the tree does not keep. With them every code's first stage curve lies within 3.5 mV
of the run's, and the second stage within 5 mV at codes 0 to 12 and 9 mV at the top codes, where
the sweep does not reach the limit.

=======  ======  ================  =================  ============  ===========  ============
Corner   Temp    Stage 1 L,        Stage 1 L,         Stage 1 n     Stage 2 L    Stage 2 n
                 code 0, pads      code 15, pads
=======  ======  ================  =================  ============  ===========  ============
typical  -25 C   126.8 mV          234.1 mV           4.75          279 mV       4.90
typical  25 C    146.4 mV          282.6 mV           4.35          274 mV       4.85
typical  85 C    171.1 mV          332.3 mV           4.20          270 mV       4.65
slow     -25 C   140.8 mV          256.1 mV           5.15          291 mV       5.85
slow     25 C    161.6 mV          312.1 mV           4.50          285 mV       5.95
slow     85 C    187.8 mV          352.8 mV           4.50          268 mV       6.80
=======  ======  ================  =================  ============  ===========  ============

``beyond_reach`` is the typical set on a trace with twice the loss in dB (24.6 dB at -25 C to
32 dB at 85 C at 8 GHz), as a trace of twice the length gives. We raised the scale in steps of
0.25 until the widest model eye at 25 C sat at code 15 and training held boost there. The sets
were written by ``write_set`` of the generator with ``loss_scale`` from 1.25 to 2.25 and the
bench was run on each with ``--case beyond_reach`` (``build/runs/logic_bench_reach_scan``,
model):

=====  ===========  ============  ====================  ==================
Scale  Widest eye   Tallest eye   Codes held in LOCKED  Boost-at-end flag
=====  ===========  ============  ====================  ==================
1.25   code 10      code 10       9 and 10              clear
1.5    code 14      code 13       12 and 13             clear
1.75   code 15      code 14       13 and 14             clear
2      code 15      code 15       15                    set
2.25   code 15      code 15       15                    set
=====  ===========  ============  ====================  ==================

At 1.75 the widest eye already lay at code 15, but the loop settled below it, so the set uses 2.
There the eye at code 15 is 136 mV by 0.815 UI and its 1e-12 margin at the fixed instant
0.210 UI.

The sampling phase of each set is chosen once so that the sampling instant falls at the centre
of its model eye at 25 C and code 8: 62.098 ps for ``typical``, 62.493 ps for
``compressed_typical``, 62.270 ps for ``compressed_slow`` and 41.016 ps for ``beyond_reach``.

Best code
---------

Every adapting case on the typical set compares the boost that the logic settles on with the
best code from a sweep of the model eye over the 16 codes at the case's temperature. We take the
code with the widest eye. The front end limits on runs of equal bits, so the eye height changes
by only a few per cent over the lower codes and peaks at the lowest ones, where the limiter is
driven hardest. The width follows the residual first post-cursor, which is what the boost loop
removes.

=====  =================  ================  =================  ===============
Temp   Widest eye         Tallest eye       Height at widest   Loop settles on
=====  =================  ================  =================  ===============
-25 C  code 4, 0.880 UI   code 0, 565 mV    550 mV             4
25 C   code 6, 0.864 UI   code 3, 520 mV    511 mV             6
85 C   code 8, 0.846 UI   code 7, 457 mV    454 mV             8
=====  =================  ================  =================  ===============

So the loop settles at the widest eye, and above the tallest by up to four codes (M6). That costs
3% of height at -25 C, where the eye is 550 mV tall. The figures are the model's, from the bench
run given under Results, which prints the whole sweep.

The settled code is the one held for the most words over 16,384 words in LOCKED. It passes
when it lies within one code of the best code.

Cases
-----

The cases run at seed 1. Boost starts at code 8 and the threshold at code 32 unless the table
says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 8 54

   * - Case
     - Set
     - Temperature
     - Start codes
     - What is checked
   * - cold_start
     - typical
     - -25 C, then a ramp to 85 C
     - 8, 32
     - LOCKED is reached and boost settles at the best code at -25 C. LOCKED holds over a
       ramp to 85 C at 100,000 bits per C, and boost settles at the best code there. The
       boost-at-end flag (STATUS bit 8) reads clear in LOCKED at both ends. The checker counts
       agree with the model, and every word equals the model's decisions.
   * - hot_start
     - typical
     - 85 C, then a ramp to -25 C
     - 8, 32
     - as cold_start, from the other end
   * - start_code_0
     - typical
     - 25 C
     - 0, 32
     - The first four boost steps go towards the best code. LOCKED, settled boost, the flag
       clear, checker counts and words as above.
   * - start_code_15
     - typical
     - 25 C
     - 15, 32
     - as start_code_0
   * - frozen_boost
     - typical
     - -25 C, then a ramp to 85 C
     - 8, 32
     - After LOCKED, freeze_boost is set and boost must not move over the ramp. Once it is
       cleared, the first step must go towards the best code at 85 C, boost must settle
       there and the flag must read clear. Checker counts as above.
   * - reset_in_training
     - typical
     - 25 C
     - 5, 28
     - A restart written in BOOST must pass RESET, DETECT and THRESHOLD, with the start codes
       loaded by the second word of THRESHOLD. Reset held in BOOST must give RESET, boost 8
       and threshold 32, and the start register must read 0x2008 afterwards. Training must
       reach LOCKED again, with settled boost and checker counts as above.
   * - quiet_link
     - typical
     - 25 C
     - 8, 32
     - A line that never carries data, at each of eleven offsets of the part. Each ends in a
       state and cause that the rules give its offset, within their words (Quiet cases).
   * - quiet_after_detect
     - typical
     - 25 C
     - 8, 32
     - The same with the line going quiet on entering THRESHOLD (S4).
   * - link_lost
     - typical
     - 25 C
     - 8, 32
     - The same with the line going quiet 1,024 words after LOCKED. LOCKED must fail with
       cause 7 within 32 to 38 words at every offset.
   * - linear_front_end
     - typical
     - 25 C
     - 0, 32
     - With the compression taken out, the mean +1 level (437 mV) lies above the DAC's top
       (394 mV). Training must fail with cause 4 and the threshold at 63 before CHECK (M1).
   * - noisy_link
     - typical
     - 25 C
     - 8, 32
     - With the sampler's noise raised to 70 mV rms (about one error in 10,000 bits),
       training must fail in CHECK with cause 3, and the checker counts must agree with the
       model's decision errors.
   * - beyond_reach
     - beyond_reach
     - 25 C
     - 8, 32
     - The widest model eye lies at code 15 (a check of the set). Training must reach LOCKED,
       since the 1e-12 margin at code 15 is positive, or else fail in CHECK by its tries. The
       flag must read set with boost at code 15, and in LOCKED boost must stay at 15 over
       16,384 words (V2).
   * - ``compressed_<set>_cold_start``, ``_hot_start``
     - compressed_typical, compressed_slow
     - as cold_start and hot_start
     - 8, 32
     - LOCKED at the start, the settle margin there (below), LOCKED over the ramp and the
       settle margin at the other end.
   * - ``compressed_<set>_start_25c``
     - compressed_typical, compressed_slow
     - 25 C
     - 8, 32
     - LOCKED and the settle margin.

Quiet cases
-----------

A quiet line leaves the data sampler deciding its own offset and noise, so we step the part's
offset over 0, ±1, ±2, ±3, ±4 and ±5 noise sigma of the set (1.1 mV). The quiet line reads
minus the offset plus the noise, so a positive offset gives mostly 0 and a negative one mostly 1.
A bit is 1 with the chance 0.5 (Q((o + w/2)/σ) + Q((o − w/2)/σ)), since the sampler tosses a
coin inside its window w. Without a window this is Q(o/σ). From that chance the bench works out
what the rules of ``rx_sequencer`` and ``rx_adapt`` give each step
(``model/logic_bench/quiet_line.cpp``) before it runs, and prints it in the step's check line:

* DETECT passes on a run of 16 words that each hold both levels. The chance that a run comes in
  the 4,096 words before the time-out follows from the chance of such a word.
* Every quiet word is errored, since an all-zero word is errored by the checker's own rule and
  any other breaks x^7 + x^6 + 1. CHECK therefore fails by its tries (cause 3) within 15 words.
* The error sampler reads 0 V against a threshold level of at least 6.25 mV (5.7 sigma) above
  code 0, so the threshold walks to code 0 in 8 votes a code and settles there after 512 more.
  Votes come from bits that read 1, eight samples a word. A line that gives fewer than half the
  768 votes within THRESHOLD's 65,536 words times out there (cause 1).
* At code 0 the error reading is a coin toss, so about 4 of every 68 votes come from code 1,
  where the boost vote takes the sign of the line's majority level. Boost drifts to an end and
  settles there, which takes about 12,800 votes. Where fewer than twice that come within BOOST's
  262,144 words, its time-out (cause 2) is allowed too.
* At code 0, sixteen downward pushes in a row fail training by the threshold's end (cause 4), a
  chance near 1e-3 over a training run, so cause 4 is allowed wherever cause 3 is.
* In LOCKED, 32 errored words among the last 64 fail the lock (cause 7) long before 64 words
  without a transition could (cause 5), so a lost link leaves LOCKED 32 words after the line
  goes quiet plus the 6 words from the line to the sequencer.

A branch whose chance lies below 1e-4 is left out. No step allows LOCKED. The tables give each
step's chances, what the rules allow and what the run gave (model, the run under Results), in
words (w) from reset's release in quiet_link and from the first quiet word otherwise.

======  ========  ============  ============  =========================  ====================
Offset  Ones a    Words with    DETECT        quiet_link allows          quiet_link gave
        bit       both levels   passes
======  ========  ============  ============  =========================  ====================
0       0.5       1             1             FAILED 3 or 4              FAILED 3, 1,260 w
+1 σ    0.246     1             1             FAILED 3 or 4              FAILED 3, 2,524 w
−1 σ    0.754     1             1             FAILED 3 or 4              FAILED 3, 1,873 w
+2 σ    0.0697    1             1             FAILED 3 or 4              FAILED 3, 20,455 w
−2 σ    0.93      1             1             FAILED 3 or 4              FAILED 3, 1,162 w
+3 σ    0.00916   0.692         0.971         NO_SIGNAL 6, FAILED 2, 3   FAILED 3, 157,108 w
                                              or 4
−3 σ    0.991     0.692         0.971         NO_SIGNAL 6, FAILED 3      FAILED 3, 962 w
                                              or 4
+4 σ    0.000499  0.0619        1.8e-16       NO_SIGNAL 6                NO_SIGNAL 6, 4,095 w
−4 σ    0.9995    0.0619        1.8e-16       NO_SIGNAL 6                NO_SIGNAL 6, 4,095 w
+5 σ    1.07e-5   0.00137       6.6e-43       NO_SIGNAL 6                NO_SIGNAL 6, 4,095 w
−5 σ    0.99999   0.00137       6.6e-43       NO_SIGNAL 6                NO_SIGNAL 6, 4,095 w
======  ========  ============  ============  =========================  ====================

With the line going quiet on entering THRESHOLD the chances of a bit and a word are the same,
and DETECT has passed already:

======  ==========================  =====================
Offset  quiet_after_detect allows   quiet_after_detect
                                    gave
======  ==========================  =====================
0       FAILED 3 or 4               FAILED 3, 1,244 w
+1 σ    FAILED 3 or 4               FAILED 3, 2,517 w
−1 σ    FAILED 3 or 4               FAILED 3, 1,921 w
+2 σ    FAILED 3 or 4               FAILED 3, 19,313 w
−2 σ    FAILED 3 or 4               FAILED 3, 1,112 w
+3 σ    FAILED 2, 3 or 4            FAILED 3, 161,551 w
−3 σ    FAILED 3 or 4               FAILED 3, 971 w
+4 σ    FAILED 1                    FAILED 1, 65,536 w
−4 σ    FAILED 3 or 4               FAILED 3, 973 w
+5 σ    FAILED 1                    FAILED 1, 65,536 w
−5 σ    FAILED 3 or 4               FAILED 3, 945 w
======  ==========================  =====================

In link_lost every step left LOCKED with cause 7 36 words after the line went quiet. Each
step's words must also stay within the time-outs of the states the outcome passes, and the
furthest training state must be the outcome's (DETECT for cause 6, THRESHOLD for cause 1, BOOST
for cause 2, CHECK for cause 3).

Compressed cases
----------------

On the compressed sets the settle point is judged by margin, not by code number (V3, P3). Every
boost code visited in LOCKED over the 16,384 words after LOCKED (or after the ramp) must give a
signed 1e-12 margin at the fixed sampling instant (``Lane::figures_at``) within 0.02 UI of the
best of the 16 codes' margins at that temperature, at the set's offset (6 mV, both signs), noise
and jitter. The shortfall is the best margin less the least margin of a visited code. The code
held longest and its distance from the widest zero-crossing eye are printed for information.

Results of the run under Results (model). Margins are in UI, and each cell of the last column is
the code held longest less the code of the widest eye:

==================  ======  =======  ==================  ==================  =========  ==========
Set                 Temp    Visited  Least margin        Best margin         Shortfall  From widest
==================  ======  =======  ==================  ==================  =========  ==========
compressed_typical  -25 C   0        0.3068 at code 0    0.3727 at code 6    0.0659     -9
compressed_typical  25 C    4 to 5   0.2961 at code 4    0.3705 at code 8    0.0745     -5
compressed_typical  85 C    7 to 8   0.3052 at code 7    0.3619 at code 10   0.0566     -1
compressed_slow     -25 C   0        0.3099 at code 0    0.3742 at code 6    0.0643     -8
compressed_slow     25 C    4 to 5   0.3011 at code 4    0.3729 at code 8    0.0718     -3
compressed_slow     85 C    7 to 9   0.3098 at code 7    0.3652 at code 10   0.0554     -1
==================  ======  =======  ==================  ==================  =========  ==========

The cold and hot starts visited the same codes at each end, except compressed_slow at 85 C after
the ramp from -25 C, which visited 8 and 9 and fell 0.0286 UI short. All ten margin checks fail,
and the largest shortfall is 0.0745 UI. With both stages compressed the loop settles at or next
to the tallest eye, as design note ``logic-boost-settle-point`` found on the block runs, and at
-25 C it holds boost at code 0, where the boost-at-end flag would be set. These cases do not
read the flag. The phase centres the eye of code 8 at 25 C, so the margin at the fixed instant
favours the codes whose delay lies near code 8's. The best margin lies at codes 6, 8 and 10 at
-25, 25 and 85 C. Every compressed case reached LOCKED and held it over its ramp.

Results
-------

One run of ``build/venv/bin/python3 benches/logic/logic.py --tool
build/model_bench/quillane-logic-bench --out build/runs/logic_bench_cases`` (model, on the tree's
RTL with the errored-word rule and the boost-at-end flag) printed:

==============================  =======
Figure                          Value
==============================  =======
failures                        0
cases                           12
reset_unknown_outputs           0
compressed_failures             10
compressed_cases                6
compressed_margin_shortfall_ui  0.0745
==============================  =======

The bench's 101 checks took 36.2 s on one core and the reset test about 4 s more. The quiet cases
took 10.6 s of it, most in the steps at +3 sigma, where votes are sparse and training runs
about 160,000 words. The adapting cases on the typical set kept the results of the earlier
table (Best code). beyond_reach locked at word 5,532 with boost at 15 and the flag set, and
boost stayed at 15 over the span. The bench run directly on the four sets with seeds 2 to 5
(``build/runs/logic_bench_seeds``, model) printed the same six figures at every seed, and every
quiet step ended by the cause that seed 1 gave it, with 98,251 to 144,628 words at +3 sigma in
quiet_link.

Checker counts
--------------

The bench keeps the model's last 8,192 decisions and decision errors. After reset it lines each
word on rx_logic's output up with the decisions (a word always starts a 250 MHz cycle, so only
whole cycles back are tried) and then compares every word with them. Since the sent PRBS7
obeys b(i) = b(i-6) xor b(i-7), the checker sees a break at bit i exactly when
e(i) xor e(i-6) xor e(i-7) is 1, with e the decision errors. From this we work out each word's
errored flag, and from the states that the sequencer reports we work out which words the
counters take. In CHECK and LOCKED they add the flag of the word three word clocks back, and
they clear on the word after BOOST hands over to CHECK. An APB read returns the counters as
they stood before its setup edge. The errored and checked words read over APB must equal these
figures exactly. In the adapting cases the model makes no decision error, so the comparison
there holds the checked count and the absence of false errors. The noisy case adds real
errors.

Planted fault
-------------

``tests/faults/boost_sign.patch`` inverts the boost update. With it applied to a copy of
``rtl`` and ``model`` and the bench built there (``build/runs/logic_bench_boost_sign``),
``benches/logic/logic.py --tool build/runs/logic_bench_boost_sign/build/quillane-logic-bench``
(``--out build/runs/logic_bench_boost_sign/run``) printed ``failures = 20``, ``cases = 12``,
``compressed_failures = 10`` and ``compressed_margin_shortfall_ui = 0.1708``. Boost ran to code
15 or code 0 in every adapting case, with the flag set in LOCKED, the first steps from codes 0
and 15 never came, and boost never left code 15 after the freeze was released. Every adapting
case still reached LOCKED, since the eye stays open at either end code, so only the
settled-code, direction and flag checks catch it (M5).
beyond_reach failed in CHECK with boost at 0. A sign-off fault entry must rebuild the bench in
its copy, because the RTL is compiled into the program.

What the bench does not cover
-----------------------------

The block runs of each corner can be given with ``--params``, but that was not done. The
compressed sets carry the block runs' compression on a synthetic channel and front end, so they
show the settle point's margin on that front end only. The model eye used for the best code is
noiseless. The quiet cases run on the typical set alone, whose 6.25 mV DAC step and 1.1 mV of
noise their derivation needs (the bench refuses a set where code 1 lies less than five noise
sigma above code 0). DETECT's and THRESHOLD's time-outs are reached (quiet_link at 4 and 5 sigma,
quiet_after_detect at +4 and +5 sigma). The boost time-out (262,144 words), the step shifts and
the enable bit of the control register are not exercised.
