Lane: model and transistor eye centres apart by up to 3.5 ps
============================================================

What failed
-----------

The project's row ``sampling_match`` holds the model's sampling instant less eye centre within
2 ps of the transistor lane's (M3). The lane bench with trained codes (``signoff sim
signoff/quillane.toml lane --corner typical,slow,fast --out build/runs/lane`` on the tree of
988bb06, every block on transistors, schematic, clock phase 10 ps) gave:

=========  =====  =========  ======================  ======================  ==========
Corner     Codes  Source     Sampling less centre    Eye edges (delay)       Eye width
=========  =====  =========  ======================  ======================  ==========
typical    12/41  lane       -1.08 ps                1740.1 to 1791.0 ps     0.813 UI
typical    12/41  model      +1.07 ps                1734.6 to 1792.0 ps     0.919 UI
slow       10/34  lane       -4.38 ps                1745.4 to 1795.8 ps     0.805 UI
slow       10/34  model      -3.57 ps                1741.5 to 1797.9 ps     0.903 UI
fast       14/43  lane       +2.67 ps                1734.3 to 1786.8 ps     0.840 UI
fast       14/43  model      +6.12 ps                1727.8 to 1786.3 ps     0.936 UI
=========  =====  =========  ======================  ======================  ==========

The model's edges come from ``quillane-model eye`` on each lane run's own block-run folder and
``quillane-measure eye`` on the lane's own eye file. The two sampling instants agree (1764.4 ps
from the start of a sent bit at typical in both), so the clock path's delay and the aperture
carry over. The eye centres differ: the right edges agree within 2 ps, while the model's left
edge opens 4.0 to 6.5 ps earlier than the lane's and its eye is 11 to 13% wider.

Cause
-----

We compared the zero crossing of each of the 64 transitions in one PRBS7 period of the lane's
slicer input (``eye.txt`` of each ``build/runs/lane/spec/lane/<corner>`` of that run, schematic)
with the model's waveform for the same bits and codes (model). The transistor crossings spread over
12.3, 12.8 and 10.5 ps at typical, slow and fast, the model's over 5.4, 6.6 and 4.2 ps. Their
mean lateness grows with the run of equal bits before the transition:

=========  ========  ========  ========  ========  ========
Corner     Run 1     Run 2     Run 3     Run 4     Run 5
=========  ========  ========  ========  ========  ========
typical    0.88 ps   1.72 ps   2.28 ps   2.81 ps   4.21 ps
slow       0.31 ps   0.84 ps   1.18 ps   1.61 ps   2.75 ps
fast       1.90 ps   2.68 ps   3.36 ps   3.91 ps   5.38 ps
=========  ========  ========  ========  ========  ========

The transitions are 32, 16, 8, 4 and 2 of the period. Grouped by even and odd bit the lateness
differs by about 1 ps, but that is the pattern's doing. Since 127 is odd, each pattern
position falls on opposite clock phases in the lane's two compared periods, and its two
crossings differ by 0.00 +- 0.14, 0.00 +- 0.18 and 0.01 +- 0.13 ps at typical, slow and fast
(mean and standard deviation over the transitions, as in every such figure below).

The front end alone reproduces the lane. Pads, termination, ctle and slicer bank, driven
through the lane's channel with the same bits and the clock standing still (hand decks that
the tree does not keep, labelled ``fe_<corner>_1_static`` below, schematic), cross within 0.10 +-
0.04, -0.05 +- 0.17 and 0.13 +- 0.04 ps of the lane. With the clock running
(``fe_typical_1_clock``) the crossings move by 0.03 +- 0.02 ps. The samplers' kickback and the rest
of the slice play no part.

Two causes remain, and the larger is linear. At a tenth of the lane's level
(``fe_<corner>_0.1_static``, schematic) the transistor eye is 0.845, 0.821 and 0.874 UI wide,
against the model's 0.919, 0.903 and 0.936 UI. The front end's response from the pads is
right: the transistor pads' waveform through the AC ratio of slicer input over pad voltage
gives the transistor crossings to -0.05 +- 0.13, 0.00 +- 0.19 and -0.14 +- 0.12 ps. The pads'
waveform is not: the model's channel pulse times the pads' response from 50 ohm gives the
transistor pads' crossings to 0.06 +- 2.36, 0.05 +- 2.57 and 0.08 +- 2.25 ps. The model takes
the channel as a 50 ohm source, but the pads are far from 100 ohm differential (99 - 9j ohm
at 1 GHz, 88 - 33j at 4 GHz, 64 - 49j at 8 GHz and 30 - 45j at 16 GHz at typical, within
1.5 ohm over codes 0, 12 and 15, an AC run of a hand deck that the tree does not keep,
schematic), and the wave they reflect returns from the trace's lumped sections
(``doc/design_notes/model-channel-open-end.rst``).

The rest is the first ctle stage at the lane's level. Driven by the transistor pads' waveform,
the middle node between the stages crosses 0.66 +- 0.54 ps later than its linear prediction at
typical, while stage 2 driven by the transistor middle node stays close to linear in its
crossings (0.23 +- 0.17 ps). Applying the first stage's DC transfer to the pads' voltage ahead
of the stage's response, not after it, brings the middle node to 0.25 +- 0.16, 0.21 +- 0.25
and 0.32 +- 0.14 ps, so the first stage limits ahead of its own dynamics.

Attempts
--------

Each attempt was judged on the folders of that lane run at the lane's codes and temperatures,
against the lane's schematic figures. Each attempt is a working edit of the model and the block
runs that the tree does not keep, apart from what attempt 3 kept. Model figures come from
``quillane-model eye`` and are compared as ``benches/lane/lane.py`` does, by a script that the
tree does not keep. Before any change the model gave 2.15, 0.80 and 3.45 ps, width errors of 12.9,
12.2 and 11.4% and height errors of 1.11, 1.79 and 1.69% (typical, slow, fast). Each attempt was
also judged by its height and width errors.

**1. The channel at the pads.** A new block run sends a 50 mV EMF pulse from 50 ohm per side
through the trace and the board coupling into the receiver (termination, ctle at code 8,
slicer bank) at each channel temperature, and writes the pads' voltage as the channel. The
front end's response and its compression are taken from the pads' voltage on, so the model's
code is unchanged. The pulse at the pads gives the transistor pads' crossings at a tenth of the
level to 0.00 +- 0.06, 0.01 +- 0.04 and -0.04 +- 0.07 ps. Each of the twelve new runs took 40
to 90 s of CPU. Model figures, from the attempt's schematic block runs:

=========  =================  ===========  ============
Corner     Sampling error     Width error  Height error
=========  =================  ===========  ============
typical    1.79 ps            4.05%        2.71%
slow       0.56 ps            2.30%        0.11%
fast       2.97 ps            4.11%        3.37%
=========  =================  ===========  ============

The row is still missed at fast, and the height error rises at typical and fast.

**2. Two Wiener stages.** On top of attempt 1, the front end became stage 1's response from the
pads to the middle node, stage 1's compression, stage 2's response from the middle node to the
slicer input and stage 2's compression, each from the AC and DC sweep of the middle node and
the slicer input at the lane's code and corner temperature (the attempt's block runs,
schematic), with attempt 1's channel. This attempt was evaluated with a numpy copy of the
model's eye, a script that the tree does not keep, which gives attempt 1's figures within 0.01 ps
and 0.4 mV of ``quillane-model``, and was not built into the model. Model figures:

=========  =================  ===========  ============
Corner     Sampling error     Width error  Height error
=========  =================  ===========  ============
typical    1.30 ps            3.05%        1.98%
slow       0.21 ps            1.44%        2.12%
fast       2.26 ps            3.38%        2.88%
=========  =================  ===========  ============

A Wiener stage cannot move its own crossings, so stage 1's lateness stays, and the row is
missed at fast.

**3. First-stage compression ahead of the response.** On top of attempt 1, the slicer input
became y = f(g * h(pad)): h is the first stage's DC transfer over its gain, middle / G1 against
the pads' voltage, g the front end's response from the pads, and f the slicer input against
G middle / G1 from the same DC sweep. The model computed one PRBS7 period of g * h(pad) per
channel state and code and read its windows from it. The front-end block runs added the middle
node's AC and DC sweep (the attempt's block runs, schematic, with attempt 1's channel). Model
figures:

=========  =================  ===========  ============
Corner     Sampling error     Width error  Height error
=========  =================  ===========  ============
typical    0.70 ps            0.76%        1.22%
slow       0.01 ps            0.38%        2.81%
fast       1.40 ps            0.43%        2.56%
=========  =================  ===========  ============

This meets the row at every corner and takes the width error under 1%, while the height error
rises to 2.81% at slow and 2.56% at fast. The four ramps on the same folders (model, phase 10 ps)
stayed LOCKED with least margins of 0.242, 0.242 and 0.262 UI, against 0.345, 0.334 and 0.318 UI
for the unchanged model on the lane run's folders, and ran at 1.36e7, 0.95e7 and 1.17e7 bits/s with
three runs at once (1.34e7, 1.01e7 and 1.19e7 unchanged). Training on it at the corner
temperatures picks boost 10, 11 and 13, where the unchanged model picked 12, 10 and 14.

Fix
---

Attempt 3 is kept. Its height errors of up to 2.81% lie far inside the specification's 20%,
and it brings the width error from 11 to 13% down to under 1% and meets the row at every
corner on the lane run's folders. The height error that is left sits in stage 2: driven by the
transistor middle node at the lane's level (``fe_<corner>_1_static``), stage 2 as a Wiener
stage puts the inner levels at the best delay 5 to 8 mV low at typical and fast. With its
compression ahead of its response they come within 3 mV, but the levels of all bits then
differ by 29 to 36 mV rms. Limiting the collector voltage and taking the level shift after it
left the inner levels 6 mV low at typical (a hand deck that the tree does not keep, schematic). A
stage whose tail current limits inside its degeneration network, with its parameters from
block runs of that stage, is the next step if the height error matters.

The narrower model eye moved the fixed clock phase. ``make phase`` on the tree of 6fe27f5,
which keeps the attempt (schematic and model), chose 12.5 ps with a least margin of 0.2626 UI
over the three corners, where the old model chose 10 ps at 0.3175 UI. The lane runs at the
codes that this model trains to (boost 10, 11 and 10 at typical, slow and fast). CI's lane run
(``build/signoff/quillane/spec/lane/<corner>``, schematic and model) then gave
``sampling_error_ps`` of 0.29, 0.03 and 0.36 ps, width errors of 1.6, 0.5 and 1.1% and height
errors of 3.4, 3.5 and 1.6%, so the row is met. The trained boost sits two to four codes below
the widest model eye, which the project's row ``settled_boost`` does not accept
(``logic-boost-settle-point.rst``).
