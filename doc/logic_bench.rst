Logic bench
===========

The logic bench runs ``rx_logic`` in closed loop on the lane model. The Verilated RTL takes its
data and error bits from the model every 250 MHz cycle and returns its boost and threshold codes,
so both sign-sign loops, the sequencer and the PRBS7 checker work on a simulated board channel,
CTLE and slicer, as they will on the slice. Each case trains the logic from reset, drives it into
one situation and checks what it does. The bench prints one line per check and ends with the
number of failed checks and of cases, which the ``logic`` rows of the sign-off hold at 0 and at
least 6.

The bench is the program ``quillane-logic-bench``, built from ``model/logic_bench/`` with the
model. ``benches/logic/logic.py`` is the command that sign-off runs. It refuses a missing or
out-of-date program, runs it on ``tests/cases/logic_bench/typical``, runs the Icarus reset test
(``benches/logic/reset_test.py``) and prints three figures:

=========================  ==================================================================
Figure                     Meaning
=========================  ==================================================================
failures                   checks that failed, over all cases
cases                      cases run
reset_unknown_outputs      outputs of rx_logic ever unknown after reset in Icarus
=========================  ==================================================================

A crash, a non-zero exit, an unreadable line, a missing total or totals that disagree with the
check lines make the command exit non-zero without figures. The bench's whole printout and the
reset test's logs stay in the run folder. By hand::

    cmake -S model -B build/model && cmake --build build/model -j 2
    python3 benches/logic/logic.py --out build/runs/logic

Model parameters
----------------

The bench does not use the block runs. Its input is a synthetic typical corner in the block
runs' folder format, written by ``tests/cases/logic_bench/make_cases.py`` (300 kB). It is built
to look like the slice as the release 0.1 benches measured it:

* The channel is a skin and dielectric loss whose loss at 8 GHz runs from 12.3 dB at -25 C to
  16 dB at 85 C, with 0.73 to 1.10 dB at DC, as the board trace.
* The front end has the ctle bench's peaking per code at typical (2.64 dB at code 0 to
  12.77 dB at code 15), a gain of 12.7 dB at 8 GHz from the pads, the pad's pole and two stage
  poles. We let the peaking rise by 0.006 dB/K, as the degeneration's rsil warms, which is less
  than the channel's loss rises, so the best code rises with temperature. This figure and the
  poles are our choice, not a measurement.
* The compression is y = x / (1 + |x / L|^5)^(1/5), with L from 288 mV at code 0 down to 266,
  262 and 250 mV at codes 11, 13 and 15. This knee gives the 246 mV for 320 mV of linear
  prediction that the DC sweep of the ctle circuit gave at code 13. At the lane's levels the
  mean +1 level sits at 82 to 99% of the limit, depending on code and temperature.
* The first stage's compression files hold y = x at every code, so the front end limits only
  after its linear response.
* The sampler has 6 mV of offset, 1.1 mV rms of noise and a 2 mV window (chosen near the
  budget's figures), and the threshold DAC's 64 levels run from 0 to 394 mV.

The noiseless model eye at 25 C and code 13 is 406 mV by 0.840 UI, against 439 mV by 0.842 UI
in the transistor lane at typical with the same code (Lane bench, Results). The sampling phase
is set once so that the sampling instant falls at the centre of the model eye at 25 C and
code 8 (62.1 ps).

Best code
---------

Every adapting case compares the boost that the logic settles on with the best code from a
sweep of the model eye over the 16 codes at the case's temperature. We take the code with the
widest eye. The front end limits on runs of equal bits, so the eye height changes by only a few
per cent over the lower codes and peaks at the lowest ones, where the limiter is driven
hardest. The width follows the residual first post-cursor, which is what the boost loop removes.

=====  ===============  ================  =================  =================
Temp   Widest eye       Tallest eye       Height at widest   Loop settles on
=====  ===============  ================  =================  =================
-25 C  code 4, 0.880 UI  code 0, 565 mV    550 mV             4
25 C   code 6, 0.864 UI  code 3, 520 mV    511 mV             6
85 C   code 8, 0.846 UI  code 7, 457 mV    454 mV             8 or 9
=====  ===============  ================  =================  =================

So the compressed loop settles at the widest eye, and above the tallest by up to four codes
(M6). That costs 3% of height at -25 C, where the eye is 550 mV tall. The figures are the
model's, from the bench run given under Cases, which prints the whole sweep.

The settled code is the one held for the most words over 16,384 words in LOCKED. It passes
when it lies within one code of the best code.

Cases
-----

All cases run on the model at typical with seed 1. Boost starts at code 8 and the threshold at
code 32 unless the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 14 12 8 44 22

   * - Case
     - Temperature
     - Start codes
     - What is checked
     - Result
   * - cold_start
     - -25 C, then a ramp to 85 C
     - 8, 32
     - LOCKED is reached and boost settles at the best code at -25 C. LOCKED holds over a
       ramp to 85 C at 100,000 bits per C, and boost settles at the best code there. The
       checker counts agree with the model, and every word equals the model's decisions.
     - pass, boost 4 at -25 C (best 4) and 8 at 85 C (best 8)
   * - hot_start
     - 85 C, then a ramp to -25 C
     - 8, 32
     - as cold_start, from the other end
     - pass, boost 9 at 85 C (best 8) and 4 at -25 C (best 4)
   * - start_code_0
     - 25 C
     - 0, 32
     - The first four boost steps go towards the best code. LOCKED, settled boost, checker
       counts and words as above.
     - pass, four steps up, boost 6 (best 6)
   * - start_code_15
     - 25 C
     - 15, 32
     - as start_code_0
     - pass, four steps down, boost 6 (best 6)
   * - frozen_boost
     - -25 C, then a ramp to 85 C
     - 8, 32
     - After LOCKED, freeze_boost is set and boost must not move over the ramp. Once it is
       cleared, the first step must go towards the best code at 85 C and boost must settle
       there. Checker counts as above.
     - pass, held at 4 over the ramp's 86,000 words, first step up, boost 8 (best 8)
   * - reset_in_training
     - 25 C
     - 5, 28
     - A restart written in BOOST must pass RESET, DETECT and THRESHOLD, with the start codes
       loaded by the second word of THRESHOLD. Reset held in BOOST must give RESET, boost 8
       and threshold 32, and the start register must read 0x2008 afterwards. Training must
       reach LOCKED again, with settled boost and checker counts as above.
     - pass
   * - quiet_link
     - 25 C
     - 8, 32
     - A line that never carries data must give NO_SIGNAL with cause 6 within 4,096 words,
       without leaving DETECT.
     - pass, after 4,095 words
   * - quiet_after_detect
     - 25 C
     - 8, 32
     - A line that goes quiet on entering THRESHOLD must fail in THRESHOLD with cause 1 (or 4)
       within 65,536 words and never reach BOOST (S4).
     - pass, cause 1 after 65,536 words
   * - link_lost
     - 25 C
     - 8, 32
     - A line that goes quiet in LOCKED must give FAILED with cause 5 after 64 to 70 words.
     - pass, after 69 words
   * - linear_front_end
     - 25 C
     - 0, 32
     - With the compression taken out, the mean +1 level (437 mV) lies above the DAC's top
       (394 mV). Training must fail with cause 4 and the threshold at 63 before CHECK (M1).
     - pass, failed in THRESHOLD
   * - noisy_link
     - 25 C
     - 8, 32
     - With the sampler's noise raised to 70 mV rms (about one error in 10,000 bits),
       training must fail in CHECK with cause 3, and the checker counts must agree with the
       model's decision errors.
     - pass, 3 errored words of 220, as worked out from the model

These results come from one run of ``benches/logic/logic.py`` on the committed parameters and
RTL, which printed ``failures = 0``, ``cases = 11`` and ``reset_unknown_outputs = 0``. The
45 checks took 6.5 s on one core and the reset test about 4 s more. Seeds 2 to 5 also gave no
failure.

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

``tests/faults/boost_sign.patch`` inverts the boost update. With it applied to a copy of the
project and the model rebuilt in that copy (``cmake -S model -B build/model-fault``), the
command bench run with ``--tool build/model-fault/quillane-logic-bench`` printed
``failures = 11`` and ``cases = 11``. Boost ran to code 15 or code 0 in every adapting case,
the first steps from codes 0 and 15 never came, and boost never left code 15 after the freeze
was released. Every case still reached LOCKED, since the eye stays open at either end code, so
only the settled-code and direction checks catch it (M5). A sign-off fault entry must rebuild
the bench in its copy, because the RTL is compiled into the program.

What the bench does not cover
-----------------------------

The bench runs the synthetic typical set only. The block runs of each corner can be given with
``--params``, but that was not done, so the settled code against the best code (M6) is shown
on the synthetic set alone. The model eye used for the best code is noiseless. Of the
time-outs only the threshold's is reached (quiet_after_detect). The boost time-out
(262,144 words), the step shifts and the enable bit of the control register are not exercised.
