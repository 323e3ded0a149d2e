Logic: boost settles at the tallest eye, below the widest
=========================================================

What failed
-----------

The row ``settled_boost`` holds the boost that training keeps longest in LOCKED within one code
of the widest model eye at -25, 25 and 85 C. Since the model applies the first CTLE stage's
compression ahead of the front end's response (design note lane-sampling-instant), the loop
settles one to four codes low. Training and the eye sweep as ``benches/model/model.py`` runs
them, at the clock phase of 12.5 ps, on the block-run folders that ``make phase`` wrote on the
tree of 6fe27f5 (schematic), gave with the RTL as it stands (model, ``build/model/quillane-model``
run by hand on those folders as model.py calls it):

=========  ===========  ===========  ===========
Corner     -25 C        25 C         85 C
=========  ===========  ===========  ===========
typical    10 / 14      11 / 13      11 / 13
slow       10 / 12      10 / 12      10 / 11
fast       11 / 15      12 / 15      12 / 14
=========  ===========  ===========  ===========

Each cell is the settled code over the code of the widest eye. The four ramps on the same
folders gave these least margins in UI (model):

=========  =============  ===========  ============  ==========
Corner     Cold adapting  Cold frozen  Hot adapting  Hot frozen
=========  =============  ===========  ============  ==========
typical    0.2659         0.2278       0.2659        0.3093
slow       0.2626         0.2983       0.2627        0.2983
fast       0.2888         0.2883       0.2884        0.2940
=========  =============  ===========  ============  ==========

Cause
-----

The boost vote sign(e[k]) * d[k-1] drives the first post-cursor of the +1 levels at the
sampling instant to zero. Those levels are compressed, and their zero-forcing point is the
tallest eye. At typical and 25 C the eye is 0.754, 0.786, 0.820, 0.839 and 0.830 UI wide and
470, 483, 461, 432 and 392 mV tall at codes 10 to 14 (model). The tallest code is 11, 10 and 12
at typical, slow and fast at all three temperatures, and the loop settles on it or one code
below. The width is set by the zero crossings, and with the first stage limiting ahead of the
CTLE's dynamics the crossings keep improving for one to three codes past the tallest code.
The loop therefore errs towards less boost, not towards the excess that design review item M6
feared. At -25 C the levels show almost nothing of this. At typical the first post-cursor
fitted to the +1 and -1 levels over a PRBS7 period is 0.6, 0.3, 0.0 and -0.4 mV at codes 8 to
11 on a cursor of 274 mV, and -9.9 mV at the widest code 14.

The logic bench's synthetic corner has no compression ahead of the response. Its widest eye is
at codes 4, 6 and 8 at -25, 25 and 85 C, and the same loop settles on exactly those codes. So a
vote that moves the settle point up on the model's corners must leave it in place on the
synthetic one.

To choose the attempts we estimated the settle point without training. From the model's
noiseless windows at the sampling instant (``Lane::window_at``), with the model's noise and
jitter taken as a Gaussian spread, a script finds the threshold at which the +1 votes cancel
and then the boost code at which the boost votes cancel (model, a script that the tree does not
keep). For the present vote it gives 9.9, 10.3 and 10.8 at typical, 9.0, 9.4 and 10.1 at slow,
11.0, 11.5 and 11.9 at fast, and 3.9, 6.3 and 8.4 on the synthetic corner, within one code of the
trained codes above and of the logic bench's.

Attempts
--------

Each attempt was judged on the table above, the four ramps per corner, the logic bench, and the
Icarus and Yosys tests (``tests/test_rtl_units.py``, ``tests/test_rtl_synth.py``). Every figure
is from the model on the same folders and phase. Attempts 1 and 2 are hand edits of the RTL, and
attempt 3 a hand edit of the CTLE, none of which the tree keeps. Cells are settled over widest
code.

**1. The tail in the vote.** A single-zero CTLE shapes the whole tail, and the eye width is set
by transitions after long runs. So each voting sample weighed sign(e[k]) by d[k-1] + d[k-2] +
d[k-3] + d[k-4], taken from streams 13 to 10 of the same slot, which forces a +1 after four -1
bits to the level of the fourth +1 of a run. The step limit was scaled by the weight sum, so a
loop whose votes all agree steps at the old rate:

=========  ===========  ===========  ===========  ===================================
Corner     -25 C        25 C         85 C         Ramp margins (UI), order as above
=========  ===========  ===========  ===========  ===================================
typical    12 / 14      12 / 13      12 / 13      0.2931, 0.3066, 0.2915, 0.3066
slow       11 / 12      11 / 12      11 / 11      0.3123, 0.3342, 0.3121, 0.3342
fast       13 / 15      13 / 15      13 / 14      0.2661, 0.2940, 0.2662, 0.2808
=========  ===========  ===========  ===========  ===================================

The row was missed at three cases. The margins rose at typical and slow, but three of the four
fell at fast. The logic bench gave 9 failures in 11 cases, with boost settling on 8, 9 and 10
on the synthetic corner. The Icarus tests passed, and the Yosys tests stopped on the weight
function's syntax, so no timing was taken.

**2. The tail weighted three times.** In the estimate, d[k-1] + 3 (d[k-2] + d[k-3] + d[k-4])
was the lightest weighting of these four bits that met the row at every corner case, so we
tried it with the weights written inline:

=========  ===========  ===========  ===========  ===================================
Corner     -25 C        25 C         85 C         Ramp margins (UI), order as above
=========  ===========  ===========  ===========  ===================================
typical    13 / 14      13 / 13      13 / 13      0.2564, 0.2914, 0.2565, 0.2914
slow       12 / 12      12 / 12      12 / 11      0.2817, 0.3119, 0.2817, 0.3342
fast       14 / 15      14 / 15      14 / 14      0.2319, 0.2336, 0.2318, 0.2661
=========  ===========  ===========  ===========  ===================================

This meets the row, but the cold adapting margin falls from 0.2659 to 0.2564 UI at typical and
from 0.2888 to 0.2319 UI at fast. The logic bench gave 9 failures in 11 cases, with boost on 9,
10 and 11 against the synthetic corner's 4, 6 and 8. The word clock's setup slack at the slow
Liberty became -2.574 ns, with 4,317 cells and 819 flip-flops. The Icarus tests passed.

**Other votes, estimated only.** The estimate also covered every vote weighting d[k+1] from -2
to 3, d[k-1] from 1 to 4, d[k-2] from -2 to 3, d[k-3] from -2 to 2, d[k-4] from -1 to 2 and
d[k-5] and d[k-6] from -1 to 1. None came within one code at all nine corner cases and the
three synthetic ones, and the best missed by two. Votes from transition bits only, or from
run bits only, settle where the present vote does, because the threshold sits at the median of
all +1 levels. Votes from bits after runs of three to five equal bits missed by three codes or
more. A fixed overshoot cannot work either. With the levels interpolated between codes, the +1
levels after a transition must stand at least 8.8% above those within a run (difference of the
medians over their mean) for fast at 25 C to settle within one code, but at most 0.5% for the
synthetic corner at -25 C. So we made no third attempt in the RTL.

**3. A linear front end.** Design review item M6 also offers a fix in the circuit, which keeps
the front end linear up to the +1 level. Both ctle stages were alike. Each pair steers fully
once its input reaches 1.8 mA times its degeneration, 166 mV at the top code and less at lower
codes, while the pads swing about +-200 mV. Stage 2 then limits near 262 mV at the slicer
input, just above the +1 level. We kept every current, so each stage still draws 3.8 mA by
design (not measured), inside the architecture's 10 mW per stage, and sized the two stages
apart through parameters of ``ctle_stage`` that ``ctle`` sets for stage 1:

=========================  ===============  ===============  ===============
Part                       Before, both     Stage 1          Stage 2
=========================  ===============  ===============  ===============
Fixed degeneration         92 ohm, 384 fF   182 ohm, 192 fF  92 ohm, 384 fF
Switched unit              2 x 200 ohm      2 x 400 ohm      2 x 200 ohm
Loads                      80 ohm           52 ohm           130 ohm
Common-mode drop           52 ohm           66 ohm           27 ohm
=========================  ===============  ===============  ===============

Doubling every degeneration resistor of stage 1 and halving its capacitor keeps the zeros in
place and doubles the input that steers the pair fully. The switches are unchanged, so they
take a smaller share of each unit. Stage 2's 130 ohm loads give 468 mV differential when its
pair is fully steered, against 288 mV before. Stage 1's 52 ohm loads then set the overall gain
so that the +1 level stays inside the threshold DAC's 400 mV. The common-mode drops hold every
collector at vcc - 0.35 V. The lengths come from an operating point of the kit's rppd and rsil
at typical, which was not kept.

A first sizing, 3a, had 70 ohm loads and 57 ohm of common-mode drop in stage 1. Its small-signal
gain stayed within 1.2 dB of the sizing before, but without the compression the output for 200 mV
at the pads rose by up to 40% (table below). Training at 25 C on its typical block runs (model)
left the threshold at code 56 of 63, and at -25 C the threshold ran into the top of the DAC
(failure cause 4), so the lane never locked and every ramp failed. The cells at 25 and 85 C were
10 / 12 and 10 / 11. We then lowered the stage 1 loads to 52 ohm and ran everything below on that
sizing.

A DC sweep of the pads at typical, with the slicer bank as load (a hand deck that the tree does
not keep, schematic), gives the small-signal gain, the output for 200 mV at the pads as a share of
that gain, the same share at the middle node, and the largest output in the sweep to about 350 mV
at the pads. Cells are before / 3a / 3:

=====  ==================  ==================  ==================  ==================
Code   Small-signal gain   Share at 200 mV     Stage 1 share       Largest output
=====  ==================  ==================  ==================  ==================
0      3.98 / 4.34 / 3.23  0.34 / 0.50 / 0.63  0.66 / 0.81 / 0.80  269 / 435 / 414 mV
10     2.25 / 2.19 / 1.63  0.59 / 0.85 / 0.90  0.82 / 0.95 / 0.94  267 / 424 / 369 mV
13     1.60 / 1.45 / 1.08  0.77 / 0.95 / 0.97  0.89 / 0.98 / 0.98  262 / 393 / 316 mV
15     1.14 / 0.96 / 0.72  0.90 / 0.99 / 1.00  0.94 / 0.99 / 0.99  248 / 312 / 238 mV
=====  ==================  ==================  ==================  ==================

With 3 the output at 265 mV lies 7% under the small-signal gain at codes 0 to 13, against a
limit below 265 mV before. At codes 10 and below the pads' 200 mV still drives the output past
the +1 level, so the long runs stay compressed there.

The ctle bench (``signoff sim signoff/quillane.toml ctle --corner typical,slow,fast --out
build/runs/ctle``, schematic) before, on the tree of c478399, and with 3, on the same tree with
the attempt's edit. Cells are before / 3:

======================  ================  ================  ================  ====================
Figure                  typical           slow              fast              Limit
======================  ================  ================  ================  ====================
Peaking, top code       12.77 / 14.67 dB  15.93 / 17.99 dB  9.63 / 11.31 dB   at least 12 dB, slow
Peaking, bottom code    2.64 / 1.95 dB    4.54 / 3.98 dB    1.94 / 1.19 dB    at most 6 dB, fast
Monotonic codes         16 / 16           16 / 16           16 / 16           at least 8
Largest Vce             1.188 / 1.224 V   1.151 / 1.177 V   1.231 / 1.273 V   at most 1.6 V
Least Vce               0.738 / 0.723 V   0.685 / 0.706 V   0.802 / 0.772 V   at least 0.6 V
Least switch overdrive  0.513 / 0.513 V   0.443 / 0.443 V   0.591 / 0.591 V   at least 0.3 V, slow
DC gain, top code       0.12 / -3.63 dB   -3.66 / -7.62 dB  3.60 / 0.08 dB    none
DC gain, bottom code    9.98 / 8.48 dB    6.34 / 4.65 dB    13.12 / 11.81 dB  none
======================  ================  ================  ================  ====================

Every CTLE row that the ctle bench printed is met at typical and slow. The top-code peaking at
slow rises from 15.93 to 17.99 dB, because stage 1 loses DC gain and keeps its gain at 8 GHz.
At typical and slow the DC gain falls by 1.5 to 4.0 dB, most at the top code. At fast every row
is met as well, with the bottom-code peaking at 1.19 dB, and the DC gain falls by 1.3 to 3.5
dB. Run by hand over the three corners, signoff also reports the top-code peaking at fast
(11.31 dB) and before (9.63 dB) against 12 dB, which the row sets at slow only.

Block runs of attempt 3 at each corner (``benches/model/block_runs.py`` with the attempt's
edit, schematic), then training and the eye sweep as in the table at the top, at the clock phase of
12.5 ps, which was not chosen again for this front end (model):

=========  ===========  ===========  ===========  ===================================
Corner     -25 C        25 C         85 C         Ramp margins (UI), order as above
=========  ===========  ===========  ===========  ===================================
typical    10 / 12      10 / 12      10 / 11      0.2964, 0.2964, 0.2964, 0.3063
slow       10 / 11      9 / 10       9 / 10       0.3192, 0.3192, 0.3192, 0.3218
fast       11 / 13      11 / 13      11 / 13      0.2741, 0.2741, 0.2741, 0.2865
=========  ===========  ===========  ===========  ===================================

Four cases now lie within one code, against one before, and the largest miss falls from 4 codes
to 2. The settle point stayed or fell by one code. What moved is the widest eye, down by one to
two codes. We did not look at the levels to see why. The least ramp margin over the corners
rose from 0.2278 to 0.2741 UI, but at fast every margin fell, the cold adapting one from 0.2888
to 0.2741 UI. The trained threshold at -25 C was code 58 of 63 at typical and fast, so the +1
level sits close to the top of the DAC there.

Attempt 3 does not meet the row. Typical misses by 2 codes at -25 and 25 C, and fast by 2 at
every temperature. The edit is recorded in this note and not applied. Lowering the stage 1 loads
further would give the threshold more room at -25 C, but at codes 10 and below the long runs
would still compress at the pads' 200 mV unless the DC gain there falls as well, and that moves
the code at which the loop and the widest eye meet. Nothing of this was simulated.

Fix
---

None kept after three attempts. The RTL and the front end are as before, and the row stays
missed by up to 4 codes. The loop only sees the compressed levels at the sampling instant, and on
the model's corners these do not tell where the widest eye is. The real fix lies in the front end,
as the first option of design review item M6 says. As a what-if we replaced the first stage's
compression files with y = x on the same folders, leaving the compression after the response in
place (model, a hand edit of those folders that the tree does not keep, not a circuit). The present
loop then came within one code at seven cases. At fast it settled on 12 at 25 and 85 C, with the
widest eye at 14. So a linear first stage alone is not enough at fast, and the second stage would
probably have to stay linear up to the +1 level as well. Moving the error sampler to the bit edge
and correlating the sign of the crossing with d[k-2] is estimated within one code at the nine
corner cases, but three to four codes low on the synthetic corner. That estimate comes from the
model's windows half a UI before the sampling instant and has not been simulated.

The logic bench's corner had no first-stage compression files, which the model now reads, so
the bench stopped before its first case. ``make_cases.py`` now writes them as y = x at every
code. With the RTL as before the bench gives 0 failures in 11 cases, and 11 failures with
``tests/faults/boost_sign.patch`` applied (``python3 benches/logic/logic.py --out
build/runs/logic``, and the same in a patched copy as ``doc/logic_bench.rst`` describes).
