Threshold that never steps
==========================

The first settle rule for THRESHOLD counted code steps inside the band. On the toy channel of
``benches/logic/training_test.sv`` with boost started at 15 (a large negative post-cursor) and
bounded noise, the +1 levels split into two groups with a gap between them. The threshold sat in
the gap, where the votes of one PRBS7 period cancel exactly, so the accumulator never reached a
step and the sequencer stayed in THRESHOLD until its time-out. The loop counts as settled now
once its code has stayed inside the band for 64 full steps' worth of votes, so a loop that
stands still settles too.
