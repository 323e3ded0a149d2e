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
So at typical i2 and q2 move 107 and 109 ps after a rising 8 GHz edge, one 8 GHz period apart
from each other in the 2 GHz cycle (CI run of 8dd336d, clocks bench).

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

The steering base never follows the latch down to vss. The level shifter's latch swings from vss to
vcc, and an output stage after it moves the base between vcc and vdd. A 41 fF ``cap_cmim`` from the
latch node carries the fast fall at release, and a transmission gate then holds the base at vdd
while the divider runs. The steering emitter reaches the tail through a resistor equal to the latch
load, so under reset the tail sits 0.3 V lower than one Vbe under the base. The always-off dummy on
``q_p`` is the same device with its base at vdd, so both q outputs carry the same load at the same
bias. In ranks 2 and 3 the steering devices are ``Nx=2 le=2.5u`` and ``Nx=1 le=3.5u``, which keeps
the tail at about 0.14 mA per um of emitter, inside the kit's collector current limit at the 0.5 V
of Vce they see under reset. Rank 1 carries its 1.2 mA in an ``Nx=1`` device, above that limit
(``doc/design_notes/clocking-steer-current.rst``). The shifter holds both of its latch nodes within
0.1 V of the rails at release, far short of turning on a junction
(``doc/design_notes/clocking-level-shift-kick.rst``). It takes up to 1.7 ns at slow to turn over
when reset is asserted.

All of this keeps the base-emitter junctions well inside their rating. The SG13G2 Process
Specification (section 3) gives BVEBO as 1.0 V at least for ``npn13G2`` and ``npn13G2v``, and
the kit's model has no base-emitter breakdown, so only a measured figure can show it. No HBT in
the dividers may see more than 0.5 V of reverse base-emitter bias in any state. With its base at
vss the old dummy saw up to 1.9 V, the running steering device 0.9 V, and the steering device
1.3 V when reset came while running (``doc/design_notes/clocking-steering-reverse-veb.rst``).

After release, rank 1 moves first. q1 falls on the first falling 8 GHz edge after the release,
and i1 rises on the rising edge after that. If the release comes while the clock is low, q1 falls
at once, and i1 still rises on the next rising edge. Rank 2 sees no input edge until q1 falls, so
q2 falls on the first falling edge of q1 and i2 rises on the first rising edge of q1. Rank 3
follows q2 in the same way. The order of the streams therefore depends only on which 8 GHz edge
starts rank 1.

A release only has to come before the falling 8 GHz edge that should start q1, less the time
the steering device takes to let go. With the release swept over one 8 GHz period at each
corner, the chain started cleanly at every step, with each first edge on time and on a rising
8 GHz edge. Those hand runs of the clocks deck, and their comparison with the earlier level
shifter, are recorded in ``doc/design_notes/clocking-steering-reverse-veb.rst``. The bench releases
reset 40 ps before a rising edge, and rank 1's i first rises on the second rising 8 GHz edge after
reset at every corner.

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
operating point and crosses vdd/2 at 1.094 ns. The run is 12.5 ns, and figures are taken from 5 to
9 ns. Reset is then asserted again at 9.5 ns and released at 11.594 ns, so that
``veb_reverse_max_v`` also sees the dividers enter reset from the running state.

The deck writes ``clocks.txt`` and calls ``tools/clocking/clock_chain.py``, which prints the
figures below. It also writes every divider node that an HBT base or emitter sits on into
``clocks_veb.txt``, and ``tools/clocking/emitter_base.py`` reads the three divider netlists to
find every HBT and prints the largest reverse base-emitter voltage over the whole run, with the
worst devices listed above it. A vector it needs and does not find fails the figure. The deck
also saves the collector current of every buffer and divider HBT and writes them, with the HBTs'
bases and collectors, into ``clocks_vbc.raw``. ``tools/clocking/base_collector.py`` reads the
same netlists and prints the largest forward base-collector voltage of a conducting HBT, with the
worst device of each block listed above it. The tests of all three tools are in
``tests/test_clocking_tools.py``.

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
veb_reverse_max_v      largest emitter-above-base voltage of the 48 divider HBTs, from the
                       operating point under reset to the end of the run
vbc_forward_max_v      largest base-above-collector voltage of the 52 buffer and divider HBTs
                       over the whole run, taken only while a device's collector current is
                       above 10 % of its own largest in the run, so that the off side of a
                       pair does not count
=====================  ==================================================================

Run it with ``signoff sim signoff/quillane.toml clocks --corner typical`` (or slow, fast).

Results
-------

Schematic blocks, CI run of 8dd336d, clocks bench (``signoff run`` on a clean clone, run folder
``build/signoff/quillane/spec/clocks/<corner>``).

======================  =======  =====  =====
Figure                  typical  slow   fast
======================  =======  =====  =====
swing_clk_mv            363.4    372.3  354.4
edge_clk_ps             11.2     13.1   9.7
swing_i1_mv             325.0    344.8  303.0
swing_q1_mv             324.6    344.1  302.5
edge_i1_ps              16.6     19.3   14.2
edge_q1_ps              18.1     21.0   15.5
swing_i2_mv             322.2    340.0  302.0
swing_q2_mv             325.7    341.2  305.0
edge_i2_ps              34.0     39.8   29.7
edge_q2_ps              38.6     47.1   33.4
swing_i3_mv             310.9    329.7  290.0
swing_q3_mv             315.2    334.6  293.9
edge_i3_ps              62.0     70.8   54.0
edge_q3_ps              66.2     76.1   57.5
delay_i1_ps             15.9     19.3   13.0
delay_q1_ps             79.1     82.8   76.1
delay_i2_ps             106.8    116.0  99.0
delay_q2_ps             108.9    118.6  100.7
delay_i3_ps             150.3    168.3  134.9
delay_q3_ps             152.1    170.7  136.3
reset_state_ok          1        1      1
power_mw_clock_buffer   14.3     13.3   15.4
power_mw_divider_rank1  7.5      7.0    8.1
power_mw_divider_rank2  4.5      4.2    4.9
power_mw_divider_rank3  3.5      3.3    3.8
veb_reverse_max_v       0.367    0.263  0.433
vbc_forward_max_v       0.510    0.408  0.506
======================  =======  =====  =====

The q outputs match the i outputs within 5 mV of swing, and their edges are up to 7.3 ps slower
(rank 2 at slow) because they also carry the steering device and its dummy, which ranks 2 and 3
size for the tail current under reset (design note clocking-steer-current). The swings follow the rppd corner,
because the tails come from the fixed 100 uA reference.

The largest reverse base-emitter voltage comes on the dummy about 1 ns after reset is asserted
from the running state. The rising latch node then lifts the steering base above vcc through the
cap, and the tail follows. At the first release the figure is lower, as the hand runs recorded
in ``doc/design_notes/clocking-steering-reverse-veb.rst`` show. While reset is held after running,
every rank again rests at i = 0 and q = 1, and after the second release i1 first rises on the same
edge as after the first one. The lifted base lets go later, though. The bench prints no figure for
the second release, so these come from the same run's ``clocks.txt``, read by hand from reset
crossing vdd/2 to the first zero crossing of the differential output. At slow q1 first fell 138
ps after the second release against 130 ps after the first, and i1 first rose 188 ps after each.

The largest forward base-collector voltage of a conducting HBT is on a steering ``npn13G2v``
under the second reset at every corner, rank 3's at typical and slow and rank 2's at fast. These
steering figures are on the pending list under latch_vbc. The run lists only the worst device of
each block. A latch pair is that device only in rank 1 at typical and slow, where
``xrank1.xlatch_i.xsample_n`` reaches 0.375 and 0.388 V within the first 35 ps of the run, under
reset. The run does not print the latch pairs' figures in the other blocks and corners.

Limits
------

The latch pairs do not keep Vce above 0.6 V at the slow corner. A pair whose base is at vcc and
whose collector is pulled to vcc - 0.3 V has Vce = Vbe - 0.3 V, and Vbe is only about 0.82 V at
85 C in the wcs models. While conducting, the latch pairs reach 0.45 V at slow and 0.60 V at
fast (hand runs of the clocks deck with the latch nodes written out). See
``doc/design_notes/clocking-latch-vce.rst``.

The buffer's added jitter has not been run.
