Demux tree
==========

The demux tree takes the slicer bank's even, odd and error streams at 8 Gb/s and turns them into
sixteen data streams and one error stream at 1 Gb/s. It holds three ranks of CML 1:2 demux
cells (2, 4 and 8 cells), the three clock dividers that run them at 4, 2 and 1 GHz, and the error
decimator. ``spice/demux_tree.spice`` is a hierarchy file, and decks take its leaf cells from
signoff. Which serial bit ends up on which stream is given in ``doc/stream_map.rst``.

Demux cell
----------

demux_rank1, demux_rank2 and demux_rank3 are the same circuit sized for 8, 4 and 2 Gb/s in.
Each cell has five series-gated HBT latches and one emitter-follower pair that shifts the clock
one Vbe down for all of them. The latches form two paths from d:

* a master-slave path to b, which takes the bit present at the rising clock edge, and
* a master-slave-master path to a, which takes the bit present at the falling edge, half a clock
  period earlier, and holds it until the rising edge.

Both outputs therefore change on the rising edge, and a carries the earlier bit of each pair.
The clock is "rising" when clk_p goes above clk_n. Both clock edges sample, so a cell needs its
clock edges, not just one of them, in the middle of its input bits.

============  ==========  =======================================
Port          Level       Function
============  ==========  =======================================
d_p, d_n      CML at vcc  data in, 8, 4 or 2 Gb/s
clk_p, clk_n  CML at vcc  clock at half the input bit rate
a_p, a_n      CML at vcc  earlier bit of each pair
b_p, b_n      CML at vcc  later bit of each pair
vcc, vss                  2.5 V supply and ground
bias_tail                 gate line of the tail unit
============  ==========  =======================================

Every latch has 300 mV of swing into the next stage's bases and about 25 um of wire. The rank 3
outputs also drive a converter and 100 um of wire in the slice.

===========  ==========  ======  ==========  ================  ======  ===================
Cell         Latch tail  Load    Follower    Current with the  Budget  Power at typical
                                 sinks       followers                 (hand run)
===========  ==========  ======  ==========  ================  ======  ===================
demux_rank1  400 uA      750 Ω   200 uA      2.4 mA            6 mW    5.96 mW
demux_rank2  200 uA      1.5 kΩ  100 uA      1.2 mA            3 mW    2.99 mW
demux_rank3  100 uA      3 kΩ    50 uA       0.6 mA            1.5 mW  1.49 mW
===========  ==========  ======  ==========  ================  ======  ===================

The power figures come from hand runs of one cell with a bench clock and PRBS7 data at its own
rate, with the 100 uA reference subtracted. Rank 3's follower sinks are two tail units in series,
which gives 49 uA each and keeps the cell inside its budget.

Error decimator
---------------

The error decimator is three master-slave flip-flops in a row, clocked by the same phases as
ranks 1, 2 and 3 and built from the same latches. A master-slave flop behaves like the b path of
a demux cell, so each flop keeps the sample that the b path of its rank keeps. Three of them in
a row keep one error sample in 16, the one that belongs to the even b-b-b path (s14). The 4 GHz
flop's followers run at 100 uA because they drive only two latches. The block draws 4.74 mW
at typical against its 5 mW budget (hand run of its operating point).

Clock phases
------------

Each divider is clocked by the clock of the rank above it, and each rank takes its divider's q
output. The dividers' i output moves on the rising edges of their input and q on the falling
edges (``doc/clocking.rst``). A rank's data change just after the rising edge of the rank above,
so q, which moves on the falling edge, lands half an input bit later, near the centre of the bit.
For rank 1, q1 moves on falling 8 GHz edges while the slicer outputs change after the rising
ones. Inverting q instead only swaps a and b, so we use q as it comes and let the stream map
follow.

The clock edges must sit at least 30 % of an input bit from either data edge at the slow and
fast corners. The demux bench measures this at the cells' own pins as the least distance from
any clock edge to a data edge within one bit of it, over every input of the rank.

c1, the 1 GHz phase for the CMOS side, is q3 inverted (rank 3's divider output with p and n
swapped). The rank 3 cells change their outputs about 150 ps after q3 rises, so c1 rises 334 to
390 ps after the streams change over the corners. The clock converter and clock_driver take
160 to 220 ps longer than a data converter, so clk1 rises at least 0.38 of a bit away from any
data edge at the TSPC flops' inputs (demux bench, below). The bench reports the first phase as
``clock_delay_ps``, and the tspc bench runs at that value and measures the capture margin at
the flops themselves.

Taking c1 from i3 instead moves it a quarter period earlier, which leaves the TSPC edge only
about 0.3 of a bit after the last data edge (``design_notes/timing-tspc-phase.rst``). No divider
phase puts the edge exactly at mid-bit. The later of the two is the safer side, because the flops
fail once clk1 rises within about 100 ps after their d input changes.

Testbench
---------

``benches/demux.sp`` runs the tree on transistors between its real neighbours::

    signoff sim signoff/quillane.toml demux --corner typical

The deck is written by ``tools/demux/write_bench.py``, so a change goes into the script and the
deck is written again (a unit test checks that the two agree).

The 8 GHz bench clock (50 ohm per side, 15 ps edges) drives clock_buffer, which drives the slicer
bank and divider_rank1 over 120 um of wire. A 50 ohm-per-side source sends PRBS7 at 16 Gb/s with
15 ps edges into the slicer bank's input. Each bit goes at 75 mV or 300 mV differential, three
in four at the larger size by PRBS9, and the threshold is code 36 (224 mV at typical and 206 to
244 mV over the corners at DC). The error sampler therefore decides 1 only on a tall 1, so e
follows neither the data nor its period. The short level is low because the threshold DAC is
still rising at slow when the compared part begins
(``design_notes/slicer-threshold-power-up.rst``). The bits are centred on the buffered clock's
edges, taken as the bench clock's crossings plus 7 ps. Rank 1 thus sees the slicer's own edges,
levels and clock-to-output time at each corner.

Every stream, e and c1 drives its own cml_to_cmos over 30 um, biased from bias_cmos. Each data
converter drives 40 um of wire and 4 fF for a tspc_flop's d pin (its largest charge over vdd,
at fast with the clock low). c1's converter feeds clock_driver, and clk1 carries the whole
slice's clock load from ``benches/parts/clock_load.spice`` (69 pins, the wire and the logic's
clock input). The flops themselves are left out, because they cost a fifth of the CPU time.

The tree and its converters find no DC operating point (``design_notes/demux-power-up.rst``),
so the run starts from a power-up. vcc, vdd, iref and the common modes ramp from 0 V over 1 ns,
reset is held, and clock and data stand still until 18 ns. Reset is released 1.08 ns after the
clock starts, and the checker compares from 22.5 ns to the end of the run at 32 ns. It also
requires both bias lines to lie within 1 % of their level before the compared part begins. The
transient runs with KLU, a 5 ps step limit and a 1 Gohm leak on every node, for the reasons in
the same note. A corner takes 6.5 to 8 minutes of one CPU (423, 397 and 473 s at typical, slow
and fast in the runs below).

After the run the deck writes its waveforms and calls ``tools/demux/demux_check.py``, whose tests
are in ``tests/test_demux_tools.py``. It prints:

==================  ===========================================================================
Figure              Meaning
==================  ===========================================================================
errors,             bit errors and bits over the sixteen converter outputs, read at each rising
bits_compared       crossing of clk1 (vdd/2) and compared with the stream map at the best word
                    alignment
errors_e,           the same for e against the error sample of the bit on s14
bits_compared_e
margin_rank1..3     least clock-to-data distance at each rank's inputs, as a share of its bit
clock_delay_ps      from a change of a stream or e to the next rising crossing of c1, median,
                    with the least and most as clock_delay_min_ps and clock_delay_max_ps
clock_path_ps       c1 rising to clk1 rising, through the clock converter and clock_driver,
                    median
converter_delay_ps  a stream's change to its converter's change, median over all seventeen
capture_margin      least distance from a rising clk1 crossing to a change at a converter
                    output, in 1 ns bits
latency_ps          slicer sampling edge of the bit on s14 to the change of s14
first_word          the word alignment found
bias_settle_ns      when the later bias line came within 1 % of its level (mean over the last
                    nanosecond), from the start of the power-up
power_mw            the tree's own vcc and vdd power (cells, dividers, decimator)
vbc_forward_max_v   largest base-above-collector voltage of a conducting HBT in the tree, from
                    the clock start to the end of the run
==================  ===========================================================================

The read instant is the rising clk1 edge of the run itself, where the TSPC flops take their
bits, so the clock path and converter delays of each corner are in it and no delay is typed
in. capture_margin is the phase that the tspc bench sets up by ``clock_delay_ps`` and measures
at the flops.

The word alignment is searched, but the order of the streams is not. PRBS7 repeats after 127
bits, one less than eight words, so streams renumbered by one would match again eight words
later except where they wrap from s15 to s0. The search counts e as well, whose ones follow
PRBS9, which rules those alignments out, so a misnumbered tree shows errors either way.

``vbc_forward_max_v`` comes from ``tools/clocking/base_collector.py``, which reads the base,
collector and collector current of all 538 HBTs in the tree from ``demux_vbc.raw`` and counts a
device as conducting as the clocks bench does (``doc/clocking.rst``). It lists the worst device
of each cell type above the figure.

Results
-------

``benches/demux.sp`` at each corner, schematic tree with the extracted slicer bank, from CI's
``signoff run`` on a clean clone of 8dd336d (run folders
``build/signoff/quillane/spec/demux/<corner>``):

===================  ========  ========  ========
Figure               typical   slow      fast
===================  ========  ========  ========
errors               0         0         0
bits_compared        160       160       160
errors_e             0         0         0
bits_compared_e      10        10        10
margin_rank1         0.353     0.341     0.365
margin_rank2         0.498     0.493     0.497
margin_rank3         0.480     0.481     0.480
clock_delay_ps       364.6     334.2     390.1
clock_delay_min_ps   363.4     331.6     389.5
clock_delay_max_ps   385.9     360.5     407.2
clock_path_ps        383.2     468.5     328.2
converter_delay_ps   198.8     245.2     167.4
capture_margin       0.420     0.384     0.385
latency_ps           684.7     737.6     640.3
first_word           2         2         2
bias_settle_ns       12.13     14.48     11.42
power_mw             56.9      52.1      61.5
vbc_forward_max_v    0.353     0.367     0.350
===================  ========  ========  ========

All six project rows on this bench are met at every corner. The least rank margin is 0.341, at
rank 1 at slow, where the same bench on the tree of 5b11c8b gave 0.443. The earlier bench, whose data timing was typed in, gave 0.426 to 0.491 at rank 1
(the same command on the tree of 1b59d56). In this bench's waveforms the sixteen streams change
within 4 ps of each other, and e changes 17 to 26 ps earlier than they do, which gives
``clock_delay_max_ps``. The capture margin at the converter outputs is 0.38 of a bit or more. The
tspc bench's setting of 355 ps for ``clock_delay_ps`` lies between this bench's slow and fast
values (334 and 390 ps).

Known limits
------------

* The npn13G2 in the latches go below the 0.6 V Vce floor at every corner, as in the dividers
  and the slicer bank. ``design_notes/demux-vce.rst`` has the figures and the cause.
* The converters' TSPC flops are capacitors of their d pin's size, and the read is ideal at the
  clk1 crossing. The tspc bench measures the flops' own capture.
* The slicer input is a clean two-level NRZ source, not the CTLE's output. The lane runs the
  front end.
* At slow, some clock starts stop the transient with "timestep too small" on the first 5 ps
  step after a clock edge, with no circuit fault found under it
  (``design_notes/demux-power-up.rst`` and ``design_notes/demux-extracted-slicer-timestep.rst``).
  With the extracted slicer bank a start at 16 ns failed and one at 18 ns runs through at every
  corner, but a change elsewhere in the slice can bring the failure back, as a run with no
  figures.
