TSPC clock phase from i3
========================

What failed
-----------

We tried taking c1 from rank 3's i output with p and n swapped, in place of q3 with p and n
swapped. i3 leads q3 by a quarter of the 1 GHz period, so c1 and with it clk1 were expected to
rise 250 ps earlier and land near the middle of each 1 ns bit at the TSPC flops. The demux bench
with that tree (schematic, runs demux_i3_typical and demux_i3_slow) gave the data-change-to-c1
delays below.

=======  ===============  ====================  ========================================
Corner   clock_delay_ps   least to most, ps     clk1 after the data at d changes, least
=======  ===============  ====================  ========================================
typical  92.3             90.4 to 113.4         about 300 ps (0.30 of a bit)
slow     63.9             60.8 to 88.1          about 310 ps (0.31 of a bit)
=======  ===============  ====================  ========================================

The last column adds the tspc bench's clock converter and driver delay for rising edges and
takes off the longest data converter delay (``doc/cmos.rst``). The fast corner was not run with
this tree. Its estimate from the q3 run less 262 ps is about 270 ps, below the specification's
30 % of the bit.

Cause
-----

The estimate assumed that the streams change right at the rising q3 edge. They change about
150 ps later, because the rank 3 cells drive their 3 kohm loads into the stream wire and the
converter's input divider. With q3 swapped, c1 therefore rises about 355 ps after the streams
change, not 500 ps, and the TSPC edge was already about 0.4 of a bit before the next data edge.
Moving to i3 put it about 0.3 of a bit after the last one.

Fix
---

c1 stays q3 with p and n swapped. The best data-change-to-c1 delay for the TSPC capture is
about 270 ps at typical, which lies between the i3 and q3 choices, and no divider phase gives it.
q3 is about 85 ps late and i3 about 180 ps early. Late is the better side, because the flops
fail once clk1 rises within about 100 ps after d changes (the clock_delay_ps sweep in
``doc/cmos.rst``). The tspc bench now runs at the delay that the demux bench measures with q3,
and prints the capture margin directly.
