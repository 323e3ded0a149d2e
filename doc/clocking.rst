Clock buffer and dividers
=========================

The bench's 8 GHz clock enters ``clock_buffer``, which terminates it and drives the slicer bank
and ``divider_rank1``. Three CML dividers in a chain then make the 4, 2 and 1 GHz clocks for the
demux ranks, the error decimator and the converter. Every clock between blocks is CML at vcc
levels (high at vcc, 300 mV single-ended swing), and every receiving block shifts it down one Vbe
with its own emitter followers.

Clock buffer
------------

Each input is terminated by 50 ohm of rppd to a centre node of the buffer's own. The centre sits
at vcc - 0.5 V, made by 5 kohm from vcc carrying one bias unit, and a 20 um by 20 um cap_cmim
bypasses it to vcc. The bench clock is AC coupled, so the buffer sets its own input common mode.

Two CML stages follow. The input stage runs at 1.5 mA with 200 ohm loads. Its loads hang from a
100 ohm resistor that carries the whole tail, so its outputs are high at vcc - 0.15 V. We need
that drop because the output pair's bases would otherwise reach vcc, and its Vce would fall
below 0.6 V at the slow corner. The output stage is an Nx=2 pair at 4 mA (peak fT for that
size) with 75 ohm loads, which gives the 300 mV swing at vcc levels.

============  ======================================  =========================================
Port          Level                                   Load or source
============  ======================================  =========================================
in_p, in_n    centre at vcc - 0.5 V, about 500 mVppd  bench clock, 50 ohm per side, AC coupled
clk_p, clk_n  CML at vcc levels                       slicer bank follower pair and
                                                      divider_rank1 follower pair, 60 um each
bias_tail     bias line                               gates of 56 units
============  ======================================  =========================================

Dividers
--------

Each divider holds two series-gated HBT latches in a loop and one pair of emitter followers that
shifts its input clock down one Vbe for both latches. The i latch is transparent while the input
is high and takes not q. The q latch is transparent while the input is low and takes i. So i
moves on the rising input edges and q on the falling ones, and **i leads q** by one input half
period (a quarter of the output period). The outputs are the latch nodes themselves.

Each divider is clocked from the q of the rank above, as in ``demux_tree``, and the reset below
relies on that. Every edge in the chain still goes back to an edge of the 8 GHz clock. For
example, q1 moves on falling 8 GHz edges, i2 on rising edges of q1 and q2 on falling edges of q1.
So at typical i2 and q2 move 107 and 108 ps after a rising 8 GHz edge, one 8 GHz period apart
from each other in the 2 GHz cycle.

==============  ===========  ==========  ===========  ======  =========================================
Block           Input        Latch tail  Load         Budget  Output drives
==============  ===========  ==========  ===========  ======  =========================================
divider_rank1   8 GHz        1.2 mA      250 ohm      8 mW    divider_rank2, 2 demux_rank1 cells, error
                                                              decimator, about 100 um of wire
divider_rank2   4 GHz        0.7 mA      430 ohm      5 mW    divider_rank3, 4 demux_rank2 cells, error
                                                              decimator, about 150 um of wire
divider_rank3   2 GHz        0.5 mA      600 ohm      4 mW    8 demux_rank3 cells, error decimator,
                                                              cml_to_cmos, about 200 um of wire
==============  ===========  ==========  ===========  ======  =========================================

The followers run at 0.3 mA in rank 1 and 0.2 mA in ranks 2 and 3. Each load named above is one
emitter-follower pair. The divider files carry only their own short wires (25 um of clock net and
30 um on each output). The wire between blocks listed in the table belongs to the hierarchy that
joins them, so ``demux_tree`` or the lane deck must add it. The clocks bench adds it as plain
capacitors.

Reset
-----

While ``reset`` is high, each divider steers its q latch tail into ``q_n`` through an
``npn13G2v`` whose base is driven to vcc by a level shifter from vdd. The q latch then rests at 1
with normal CML levels, and the i latch, which follows not q whenever its input is high, rests at
0. So during reset every rank shows i = 0 and q = 1, and every rank below the first sees its input
held high, which is the state its own latches agree with.

After release, rank 1 moves first. q1 falls on the first falling 8 GHz edge after the release,
and i1 rises on the rising edge after that. If the release comes while the clock is low, q1 falls
at once, and i1 still rises on the next rising edge. Rank 2 sees no input edge until q1 falls, so
q2 falls on the first falling edge of q1 and i2 rises on the first rising edge of q1. Rank 3
follows q2 in the same way. The order of the streams therefore depends only on which 8 GHz edge
starts rank 1.

The steering device lets go 50, 67 and 95 ps after reset crosses vdd/2 at the fast, typical and
slow corners (hand runs of the level shifter with a 40 ps reset edge, schematic). A release that
comes less than about 30 ps before a rising 8 GHz edge moves the start of rank 1 to the rising
edge after it. We swept the release over one 8 GHz period in eight steps 16 ps apart at each
corner (hand runs of the clocks deck, 2.4 ns each, schematic), and the chain started cleanly at
every step, with each first edge on time and on a rising 8 GHz edge. The bench releases reset
40 ps before a rising edge, away from that boundary at all three corners, so rank 1's i first
rises on the second rising 8 GHz edge after reset at every corner.

Note that the 1 GHz clock, and with it the CMOS clocks, stops while reset is high. Reset must
therefore come from a source that does not need those clocks.

Testbench
---------

``benches/clocks.sp`` runs the buffer and the three dividers from an 8 GHz sine of 0.25 V per
side behind 50 ohm, through 10 nF per side, which gives about 500 mVppd at the buffer's pins.
The sine starts at zero difference, so the coupling capacitors hold no charge at the operating
point. Every output carries the follower pairs it drives in the slice (written with the same
devices at 0.2 mA, with 10 fF for the clock pair behind each follower) and its wire. Both i and q
carry the demux and decimator loads, and i carries one more pair to match the next divider on q.
The tails are fed from ``bias_generator`` with 100 uA from vcc. Reset is asserted through the
operating point and crosses vdd/2 at 1.094 ns. The run is 9 ns, and figures are taken from 5 to 9 ns.

The deck writes ``clocks.txt`` and calls ``tools/clocking/clock_chain.py``, which prints the
figures below. Its tests are in ``tests/test_clocking_tools.py``.

=====================  ==================================================================
Figure                 Meaning
=====================  ==================================================================
swing_X_mv             peak-to-peak of X_p, overshoot included
edge_X_ps              worst 20 to 80 % time of the differential X
delay_X_ps             from the rising 8 GHz edge at clk_p/clk_n that started the edge of X
stage_delay_X_ps       from the edge of the divider's own input that moved X
reset_state_ok         1 when every rank rests at i = 0, q = 1 under reset, falls in q first,
                       and then rises in i on time at its expected input edge
power_mw_BLOCK         mean vcc and vdd power of the block
=====================  ==================================================================

Run it with ``signoff sim signoff/quillane.toml clocks --corner typical`` (or slow, fast).

Results
-------

Schematic, clocks bench, one run at each corner.

======================  =======  =====  =====
Figure                  typical  slow   fast
======================  =======  =====  =====
swing_clk_mv            353      369    337
edge_clk_ps             11.2     13.1   9.5
swing_i1_mv             317      342    291
swing_q1_mv             316      341    290
edge_i1_ps              16.6     19.3   14.2
edge_q1_ps              18.0     21.0   15.5
swing_i2_mv             314      337    289
swing_q2_mv             316      338    291
edge_i2_ps              34.0     39.7   29.7
edge_q2_ps              36.5     43.9   31.8
swing_i3_mv             304      328    278
swing_q3_mv             306      331    281
edge_i3_ps              62.0     70.9   54.0
edge_q3_ps              65.1     74.7   56.7
delay_i1_ps             15.9     19.3   13.1
delay_q1_ps             79.2     82.7   76.2
delay_i2_ps             106.9    115.9  99.3
delay_q2_ps             108.1    117.4  100.2
delay_i3_ps             149.7    167.2  134.7
delay_q3_ps             150.7    168.6  135.5
reset_state_ok          1        1      1
power_mw_clock_buffer   14.0     13.2   14.8
power_mw_divider_rank1  7.3      6.9    7.7
power_mw_divider_rank2  4.4      4.2    4.7
power_mw_divider_rank3  3.5      3.3    3.6
======================  =======  =====  =====

The q outputs match the i outputs within 3 mV of swing, and their edges are up to 5 ps slower
because they also carry the two steering devices. The swings follow the rppd corner, because
the tails come from the fixed 100 uA reference.

Limits
------

The latch pairs do not keep Vce above 0.6 V at the slow corner. A pair whose base is at vcc and
whose collector is pulled to vcc - 0.3 V has Vce = Vbe - 0.3 V, and Vbe is only about 0.82 V at
85 C in the wcs models. While conducting, the latch pairs reach 0.45 V at slow and 0.60 V at
fast (hand runs of the clocks deck with the latch nodes written out). See
``doc/design_notes/clocking-latch-vce.rst``.

The buffer's added jitter has not been run.
