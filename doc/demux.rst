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
swapped). The rank 3 cells change their outputs about 150 ps after q3 rises, so c1 rises about
355 ps after the streams change. The clock converter and clock_driver take 200 to 300 ps longer
than a data converter (``doc/cmos.rst``), so clk1 rises about 0.4 of a bit before the next data
edge at the TSPC flops. The bench reports this phase as ``clock_delay_ps``, and the tspc bench
runs at that value and measures the capture margin at the flops.

Taking c1 from i3 instead moves it a quarter period earlier, which leaves the TSPC edge only
about 0.3 of a bit after the last data edge (``design_notes/timing-tspc-phase.rst``). No divider
phase puts the edge exactly at mid-bit. The later of the two is the safer side, because the flops
fail once clk1 rises within about 100 ps after their d input changes.

Testbench
---------

``benches/demux.sp`` runs the whole tree on transistors from bench sources::

    signoff sim signoff/quillane.toml demux --corner typical

The 8 GHz bench clock (50 ohm per side, 15 ps edges) drives clock_buffer, and bias_generator
sets the bias lines from a 100 uA reference. Even, odd and error come from 50 ohm sources at
CML levels with 15 ps edges. They change together 27 ps after each rising crossing of the bench
clock, which is the buffer's 7 ps at typical plus 20 ps for the slicer's clock-to-output time.
Even and odd carry the even and odd bits of PRBS7, and error carries PRBS9, so it never tracks
the data. Reset stays high through the operating point and is released at 1.1 ns. Each stream,
e and c1 carries 100 um of wire and 19 fF per side for the converter's input divider. The run is
14 ns long, and the checker reads the last 9.5 ns. A run takes 4.5 to 5.5 minutes of one CPU.

After the run the deck writes its waveforms and calls ``tools/demux/demux_check.py``, whose tests
are in ``tests/test_demux_tools.py``. It prints:

==================  ===========================================================================
Figure              Meaning
==================  ===========================================================================
errors,             bit errors and bits over the sixteen streams, read 224 ps after c1 rises and
bits_compared       compared with the stream map at the best word alignment
errors_e,           the same for e against the error sample of the bit on s14
bits_compared_e
margin_rank1..3     least clock-to-data distance at each rank's inputs, as a share of its bit
clock_delay_ps      from a change of a stream or e to the next rising crossing of c1, median,
                    with the least and most as clock_delay_min_ps and clock_delay_max_ps
latency_ps          slicer sampling edge of the bit on s14 to the change of s14
first_word          the word alignment found
power_mw            the tree's own vcc and vdd power (cells, dividers, decimator)
==================  ===========================================================================

The read instant, 224 ps after c1 rises, is the clock converter and driver (364 ps) less a data
converter (140 ps) at typical, from the tspc bench. It stands in for the TSPC capture, whose
own margin is measured in the tspc bench.

The word alignment is searched, but the order of the streams is not. PRBS7 repeats after 127
bits, one less than eight words, so streams renumbered by one would match again eight words
later except where they wrap from s15 to s0. The search counts e as well, and PRBS9 rules those
alignments out, so a misnumbered tree shows errors either way.

Results
-------

``benches/demux.sp`` at each corner, schematic, with c1 taken from q3 as above (runs
demux_q3_typical, demux_q3_slow and demux_q3_fast). Where the first read instant falls relative
to the start of the compared part decides whether 9 or 10 words are compared.

===================  ========  ========  ========
Figure               typical   slow      fast
===================  ========  ========  ========
errors               0         0         0
bits_compared        160       160       144
errors_e             0         0         0
bits_compared_e      10        10        9
margin_rank1         0.462     0.491     0.426
margin_rank2         0.495     0.492     0.498
margin_rank3         0.477     0.479     0.476
clock_delay_ps       354.5     328.1     377.2
clock_delay_min_ps   353.0     325.7     376.3
clock_delay_max_ps   373.7     351.2     392.8
latency_ps           696       745       654
first_word           2         2         3
power_mw             55.4      51.7      59.4
===================  ========  ========  ========

The sixteen streams change within 2 ps of each other. e changes about 19 ps earlier than they
do, and it gives clock_delay_max_ps.

Known limits
------------

* The npn13G2 in the latches go below the 0.6 V Vce floor at every corner, as in the dividers
  and the slicer bank. ``design_notes/demux-vce.rst`` has the figures and the cause.
* The bench loads the streams with capacitors in place of cml_to_cmos, because the operating
  point fails with the converters in the deck (``design_notes/demux-operating-point.rst``).
  The same note explains the bench's ``rshunt`` and bias-line ``nodeset``.
* The bench's data timing uses the slicer's clock-to-output time as a fixed 20 ps. The lane
  runs the real slicer bank.
