Logic: boost settles at the tallest eye, below the widest
=========================================================

What failed
-----------

The row ``settled_boost`` holds the boost that training keeps longest in LOCKED within one code
of the widest model eye at -25, 25 and 85 C. Since the model applies the first CTLE stage's
compression ahead of the front end's response (design note lane-sampling-instant), the loop
settles one to four codes low. Training and the eye sweep as ``benches/model/model.py`` runs
them, at the clock phase of 12.5 ps, on the block-run folders that ``make phase`` wrote
(``build/phase3/<corner>/params``, schematic), gave with the RTL as it stands (model, run folder
``build/boost_settle/head``):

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
and then the boost code at which the boost votes cancel (``build/boost_settle/probe``, model).
For the present vote it gives 9.9, 10.3 and 10.8 at typical, 9.0, 9.4 and 10.1 at slow, 11.0,
11.5 and 11.9 at fast, and 3.9, 6.3 and 8.4 on the synthetic corner, within one code of the
trained codes above and of the logic bench's.

Attempts
--------

Each attempt was judged on the table above, the four ramps per corner, the logic bench, and the
Icarus and Yosys tests (``tests/test_rtl_units.py``, ``tests/test_rtl_synth.py``). Every figure
is from the model on the same folders and phase. Cells are settled over widest code.

**1. The tail in the vote.** A single-zero CTLE shapes the whole tail, and the eye width is set
by transitions after long runs. So each voting sample weighed sign(e[k]) by d[k-1] + d[k-2] +
d[k-3] + d[k-4], taken from streams 13 to 10 of the same slot, which forces a +1 after four -1
bits to the level of the fourth +1 of a run. The step limit was scaled by the weight sum, so a
loop whose votes all agree steps at the old rate (``build/boost_settle/attempt1``):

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
tried it with the weights written inline (``build/boost_settle/attempt2``):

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

Fix
---

None kept. The RTL is as before and the row stays missed by up to 4 codes. The loop only sees
the compressed levels at the sampling instant, and on the model's corners these do not tell
where the widest eye is. The real fix lies in the front end, as the first option of design
review item M6 says. As a what-if we replaced the first stage's compression files with y = x
on the same folders, leaving the compression after the response in place
(``build/boost_settle/linear_stage1``, model, not a circuit). The present loop then came within
one code at seven cases. At fast it settled on 12 at 25 and 85 C, with the widest eye at 14.
So a linear first stage alone is not enough at fast, and the second stage would probably have
to stay linear up to the +1 level as well. Moving the error sampler to the bit edge and
correlating the sign of the crossing with d[k-2] is estimated within one code at the nine
corner cases, but three to four codes low on the synthetic corner. That estimate comes from the
model's windows half a UI before the sampling instant and has not been simulated.

The logic bench's corner had no first-stage compression files, which the model now reads, so
the bench stopped before its first case. ``make_cases.py`` now writes them as y = x at every
code. With the RTL as before the bench gives 0 failures in 11 cases, and 11 failures with
``tests/faults/boost_sign.patch`` applied (``build/boost_settle/final`` and ``boost_sign``).
