Logic: the boost dither visits a code with too little margin
============================================================

What failed
-----------

The row ``settled_margin`` wants every boost code visited in LOCKED to give a 1e-12 margin at the
fixed instant within 0.02 UI of the best of the 16 codes, at -25, 25 and 85 C. The model bench at
typical (``signoff sim signoff/quillane.toml model --corner typical --out
build/runs/model_settled_margin``, model on its own block runs, schematic with the slicer bank's
extraction) gave 0.0283, 0.0363 and 0.0238 UI, so the row is missed by up to 0.016 UI. Slow and
fast are in the table below. The visited codes, their margins and the words held are in ``doc/model.rst``.

Cause
-----

The code held longest in LOCKED is the best code at every temperature (10, 11 and 11), so the
settle point is not what fails. The sign-sign boost loop keeps dithering by one code, and near its
best the margin is lopsided. It falls by 0.024 to 0.036 UI to the code below and by only 0.003 to
0.011 UI to the code above. Every visit below the best, 3 to 25% of the span, therefore costs more
than the row allows. A one-code dither centred on the best code misses the row wherever the
margin falls this steeply on one side.

Attempts
--------

The attempts are hand edits of ``rtl/rx_adapt.sv``, judged on existing parameter sets (model,
schematic blocks with the slicer bank's extraction): typical from
``build/runs/model_settled_margin``, slow and fast from the clean-clone CI run of 8dd336d, at
the clock phase of 10.0 ps and seed 1. On each set ``quillane-model ramps`` and ``quillane-model
train`` at -25, 25 and 85 C with a span of 65,536 words ran as ``benches/model/model.py`` calls
them, from a script that the tree does not keep. Attempt 1 is the RTL as it stands.

Attempt 2 leans every boost vote by 1/8 towards more boost, so the loop holds where 9 in 16
votes ask for less. Attempt 3 keeps the vote and adds a dead band once boost has settled. A
step then takes a mean vote of at least 1/8 over a window of 128 steps' worth of votes, at 16
times the step limit, and the sum is dropped at the end of each window.

Shortfalls are in UI at -25 / 25 / 85 C. The ramp margin is the cold start with boost adapting
(row ``ramp_margin``), in UI at typical, slow and fast.

=======  ========================  ========================  ========================  ========================
Attempt  Shortfall, typical        Shortfall, slow           Shortfall, fast           Ramp margin t / s / f
=======  ========================  ========================  ========================  ========================
1        0.0283 / 0.0363 / 0.0238  0.0112 / 0.0223 / 0.0001  0.0148 / 0.0090 / 0.0028  0.2820 / 0.2843 / 0.2853
2        0.0304 / 0.0059 / 0.0110  0.0370 / 0.0126 / 0.0001  0.0287 / 0.0179 / 0.0028  0.2849 / 0.2811 / 0.2800
3        0.0000 / 0.0000 / 0.0000  0.0057 / 0.0000 / 0.0001  0.0000 / 0.0090 / 0.0000  0.3021 / 0.3121 / 0.2891
=======  ========================  ========================  ========================  ========================

=======  ====================  =================  ====================  =======================
Attempt  Logic bench failures  rx_logic cells     word_clk setup slack  settled_boost t / s / f
=======  ====================  =================  ====================  =======================
1        0 of 11               3,764 (798 flops)  1.545 ns              4 / 2 / 3 codes
2        6 of 11               4,052 (825 flops)  1.400 ns              2 / 2 / 3 codes
3        1 of 11               3,828 (802 flops)  1.545 ns              4 / 2 / 3 codes
=======  ====================  =================  ====================  =======================

Every ramp of every attempt gave ``ramp_log10_ber`` = -300 and no decision errors. The
logic bench is ``python3 benches/logic/logic.py --tool build/model/quillane-logic-bench --out
build/runs/logic_bench_<attempt>`` on the synthetic set of 11 cases. Cells and slack come from
the synthesis and slow-corner timing of ``tests/test_rtl_synth.py`` (Yosys on sg13g2_stdcell,
pre-layout). The Icarus tests of ``tests/test_rtl_units.py`` passed for all three.

Attempt 2 fixes 25 and 85 C but moves the dither up by about two codes at -25 C. Judged by how far
the lean moved the words held at each code, the mean vote of a voting sample changes by 0.26 to
0.52 per code at 25 and 85 C and by only 0.07 to 0.14 at -25 C. A lean fixed in votes is therefore
no fixed fraction of a code, and no lean suits both temperatures. On the synthetic set the loop
settles two codes above the widest eye.

Attempt 3 holds one code over the whole span at all nine cases, the code that attempt 1 held
longest, which is the best or within 0.009 UI of it. The ramp margins rose at every corner. But at
slow and fast boost no longer moved during the cold-start ramp, whose margin now equals the frozen
one. On the synthetic set the hot start held code 6 after the ramp to -25 C, two codes from the
widest eye at 4, where the eye widths of codes 0 to 6 lie within 0.006 UI. So the dead band costs
tracking where the vote is weak. The reach scan of design review item V4 was not run with it.

Fix
---

None kept. The tree keeps the RTL of attempt 1, and the row stays missed at typical and slow.
Attempt 3 meets the row at all three corners, but it raises the logic bench's failures from 0
to 1, so it is recorded here and not applied. The compressed cases of the logic bench were not
run on any attempt.
