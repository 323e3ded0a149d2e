TSPC clock phase from i3
========================

What failed
-----------

We tried taking c1 from rank 3's i output with p and n swapped, in place of q3 with p and n
swapped. i3 leads q3 by a quarter of the 1 GHz period, so c1 and with it clk1 were expected to
rise 250 ps earlier and land near the middle of each 1 ns bit at the TSPC flops. The demux bench
on that hand edit of ``spice/demux_tree.spice``, which the repository does not keep (schematic,
typical and slow), gave the data-change-to-c1 delays below.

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
fail once clk1 rises within about 100 ps after d changes (the clock_delay_ps sweep below). The
tspc bench now runs at the delay that the demux bench measures with q3, and prints the capture
margin directly.

Runs at other clock delays
--------------------------

Hand runs of the earlier tspc deck (0.42 pF on the clock nets, schematic) at slow with 328 ps
and at fast with 393 ps gave capture_margin 0.366 and 0.411, both with no errors. The tree does
not keep those decks, and the runs were not repeated with the full load.

The earlier bench was also run by hand at other values of clock_delay_ps (0.42 pF, before the
keeper and the divider's new reset, schematic), and these runs were not repeated either. The
table gives the errors, with a dash where no run was made.

=======  ===  ===  ===  ===  ===  ===  ===
Corner   100  200  300  500  700  800  900
=======  ===  ===  ===  ===  ===  ===  ===
typical  0    0    0    0    0    18   0
slow     0    0    0    0    18   18   0
fast     0    \-   \-   0    0    0    0
=======  ===  ===  ===  ===  ===  ===  ===

The errors appear where clk1 rises within about 100 ps after the data at d changes. Any value
from 100 to 500 passes at all three corners. At 900 the flops take the next bit, so the word
starts one bit later (first_bit goes from 14 to 15). first_bit also moves by four when the phase
moves the first compared clk250 edge across 20 ns, as at 100 and 200 at typical. In those runs
the divider's phase after release was not fixed yet.
