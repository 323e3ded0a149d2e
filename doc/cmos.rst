CMOS back end: bias, converters and TSPC stages
===============================================

The last 1 GHz CML streams leave the HBT demux tree on vcc levels. Each stream goes through a
cml_to_cmos converter to a rail-to-rail vdd signal and into a tspc_demux_1to4, which shifts four
bits in at 1 GHz and hands them to rx_logic as a word at 250 MHz. The 1 GHz CML clock from
divider_rank3 goes through its own cml_to_cmos and a clock_driver onto clk1. A tspc_divider
divides clk1 by four, and a second clock_driver puts the result onto clk250. bias_generator
serves the whole slice, the CML blocks through bias_tail and the converters through bias_cmos.

All figures below come from schematic runs. The tspc bench figures are from benches/tspc.sp at
each corner. The others come from small decks run by hand in build/, as stated beside each table.

Blocks
------

==============  =========================================  ===========  ======================
Block           Ports                                      Budget       Measured at typical
==============  =========================================  ===========  ======================
bias_generator  iref bias_tail bias_cmos vcc vdd vss       2.5 mW       0.76 mW with iref
cml_to_cmos     in_p in_n out vcc vdd vss bias_cmos        0.5 mW       0.34 mW on vdd
clock_driver    in out vdd vss                             1 mW         1.12 mW at 1 GHz,
                                                                        0.28 mW at 250 MHz
tspc_flop       d clk q vdd vss                            dynamic      20 uW
tspc_divider    clk out vdd vss reset                      dynamic
==============  =========================================  ===========  ======================

tspc_demux_1to4 (d clk1 clk250 q0 q1 q2 q3 vdd vss) is a hierarchy file holding eight
tspc_flop and no device of its own. It draws 80 uW at 1 Gb/s PRBS7. The converter also draws
about 8 uA per side from the CML output that drives it, through its input dividers.

bias_generator
--------------

The 100 uA reference goes into a diode-connected bias_tail unit (``sg13_hv_nmos w=10u l=1u
ng=2``), whose gate is the bias_tail line. A second tail unit copies the reference into an hv
PMOS mirror on vcc, which feeds a diode-connected bias_cmos unit (``sg13_lv_nmos w=4u l=0.5u``).
Each line carries 1.35 pF of cap_cmim to vss, because hundreds of tail gates hang on bias_tail
and every converter tail switches at 1 GHz. The bias_cmos diode never sees more than its own
gate voltage (0.51 to 0.61 V), so it is safe although its current comes from vcc.

The unit currents below are from a hand deck with one unit on each line, its drain held by a
voltage source.

========  ===========  =====================  =====================  ===========  ======================
Corner    bias_tail    tail unit, Vds 0.4 V   tail unit, Vds 1.0 V   bias_cmos    cmos unit, 0.25 / 0.6 V
========  ===========  =====================  =====================  ===========  ======================
typical   1.054 V      92.8 uA                99.7 uA                0.555 V      89.7 / 103.0 uA
slow      1.114 V      91.3 uA                99.4 uA                0.607 V      86.1 / 100.1 uA
fast      0.995 V      93.9 uA                100.0 uA               0.508 V      92.7 / 106.2 uA
========  ===========  =====================  =====================  ===========  ======================

A unit copies the reference best near the diode's own drain voltage (about 1.05 V for bias_tail
and 0.55 V for bias_cmos). Away from it the unit's output conductance moves the current by up to
10 %, as the table shows. A block that needs a tail current to better than that should keep its
tail near those drain voltages.

Note that at the slow corner ngspice finds the operating point of bias_generator only after gmin
stepping, and in the tspc bench only after source stepping. Both converge to the values above.

cml_to_cmos
-----------

Each input goes through an rhigh divider to vss (177 kOhm over 118 kOhm, a ratio of 0.40) with
cap_cmim across both legs, so the ratio stays flat well above 1 GHz. The gates of an nmos pair
then sit at 0.89 V at slow and 0.99 V at fast, with 240 mVppd of signal. The pair takes 300 uA
from three bias_cmos units and drives a PMOS mirror. One inverter turns the mirror's output into
the rail-to-rail out.

The lv devices stay under 1.32 V because the level shift is done by the resistors alone. Both
legs are rhigh, so the ratio does not move with the corner, and the highest gate voltage is
0.40 times the highest input. An input stuck at vcc at the fast corner (2.625 V) puts 1.05 V on a
gate. Every other lv node sits between vss and vdd.

The delay is well above the 60 ps that was aimed at, for the reasons given in
``design_notes/cmos-converter-delay.rst``. The clock takes a converter and a clock_driver, so
the TSPC clock arrives 200 to 300 ps later than data that crossed at the same time. The tspc
bench measures the resulting capture margin.

clock_driver
------------

Four inverters with a fan-out of about three drive the clock net. The last stage is
30 um/66 um, and the PMOS are 2.2 times the NMOS everywhere, so rise and fall times stay within
5 ps of each other. Into 0.42 pF the edges (10 to 90 %) take 58 to 61 ps at typical, 80 to 82 ps
at slow and 44 to 45 ps at fast (hand deck, driver alone). The driver is non-inverting.

At 1 GHz the driver draws 1.12 mW at typical, about 12 % above its 1 mW budget. About 0.6 mW
of that is the clock net itself, and most of the rest charges the driver's own last two stages.
A smaller last stage saves little power (1.03 mW at 26 um/56 um) and pushes the slow edges to
about 90 ps.

TSPC stages
-----------

tspc_flop is the usual nine-transistor positive-edge TSPC flop with an output inverter. Its
clock devices are kept small, so one clock pin loads the net by 4.9 fF at typical (4.7 fF at
slow), measured as the charge drawn on a rising clock edge.

tspc_divider is a two-stage Johnson counter built from the same stages, counting on the rising
clk edge. The first stage's input is nor(feedback, reset), so reset is synchronous: with reset
asserted for at least two clk cycles both stages end up high and out is high. After release out
stays high for two more cycles and then toggles every two cycles.

The divider counts on the rising edge because its delay plus the driver's (260 to 490 ps) puts
the clk250 edge near the middle of the 1 GHz bit that the shift flops hold. A flop's output moves
at most about 260 ps after its clock edge, so the load flops see settled data. The narrowest case
is fast, where clk250 comes 260 ps after clk1 and the shift outputs have moved by about 130 ps.

tspc_demux_1to4 shifts d through shift0 to shift3 on clk1, and the load flops copy them on clk250.
q0 takes shift3 and carries the earliest bit of the four, so q0, q1, q2 and q3 are in time order.
For example, if bits b0, b1, b2, b3 reach d in that order, then after the next clk250 edge
q0 = b0 and q3 = b3.

Timing for the demux tree and the logic
---------------------------------------

The demux tree chooses its clock phase from the converter and clock path delays, and rx_logic's
input constraints take the output delays after clk250. All are from the tspc bench.

CMOS nets are timed at vdd/2 and CML pairs at zero differential.

==========================================  =============  =============  =============
Figure                                      Typical        Slow           Fast
==========================================  =============  =============  =============
Data converter, CML data to out             127 to 154 ps  154 to 213 ps  94 to 146 ps
Clock converter and driver, rising edges    364 ps         461 ps         298 ps
Clock converter and driver, falling edges   350 ps         510 ps         257 ps
Divider and driver, clk1 to clk250 rising   354 ps         493 ps         260 ps
q0 to q3 after clk250 rising                123 to 184 ps  173 to 261 ps  88 to 134 ps
Duty cycle, clock converter output          49.7 %         54.9 %         47.2 %
Duty cycle, clk1                            48.6 %         54.9 %         46.0 %
clk1 edges, 10 to 90 %, rise / fall         61 / 58 ps     82 / 80 ps     45 / 44 ps
clk250 edges, 10 to 90 %, rise / fall       59 / 56 ps     81 / 78 ps     44 / 43 ps
==========================================  =============  =============  =============

The demux tree sends c1 about 355 ps after its streams change (clock_delay_ps, demux bench,
328 to 377 ps over the corners). The clock path then takes 200 to 300 ps longer than a data
converter, so clk1 rises about 0.4 of a bit before the next data edge at the flops' d inputs. A
value near 270 ps would put the edge in the middle of the bit at typical, but the divider only
offers phases a quarter period apart, and the nearest other one is about 90 ps. See
``design_notes/timing-tspc-phase.rst``.

=========  ==============  ================  ================  ==============
Corner     capture_margin  capture_setup_ps  capture_hold_ps   run
=========  ==============  ================  ================  ==============
typical    0.409           562               409               tspc_typical
slow       0.339           581               339               tspc_slow
fast       0.449           509               449               tspc_fast
=========  ==============  ================  ================  ==============

These are ``signoff sim`` runs of benches/tspc.sp at clock_delay_ps = 355 (schematic). The slow
corner is the tightest, because its clock path is the slowest and the capture sits late in the
bit. The demux bench's own values at slow (328 ps) and fast (377 ps, 393 ps for e) move the
edge by less than 40 ps. Hand runs of the same deck (schematic) at slow with 328 ps and at fast
with 393 ps gave capture_margin 0.366 and 0.411, both with no errors.

We also ran the bench by hand at other values of clock_delay_ps (schematic). The table gives the
errors, with a dash where no run was made.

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
moves the first compared clk250 edge across 20 ns, as at 100 and 200 at typical.

Testbench
---------

benches/tspc.sp is written by ``tools/cmos/tspc_bench.py``, and its checks sit in
``tools/cmos/tspc_checks.inc``, which the deck includes inside its control block. Run it with::

    signoff sim signoff/quillane.toml tspc --corner typical

and likewise with ``--corner slow`` and ``--corner fast``.

A bench source with 50 ohm per side and 50 ps edges sends PRBS7 at 1 Gb/s into one converter,
which feeds tspc_demux_1to4 over 50 um of wire. A second converter on the same source feeds a
lone tspc_flop on clk1, as every stream without a demux does in the lane. The 1 GHz CML clock
comes from a second bench source through a converter and clock_driver to clk1 and the
tspc_divider, whose output reaches clk250 through the second clock_driver. Reset is held high
through the operating point and released at 8.3 ns.

Both clock nets carry the whole slice's clock load: the pins present, plus a capacitor for the
other TSPC clock pins (68 in all, at 4.9 fF), 300 um of wire and rx_logic's clock input (one
sg13g2_buf_16 input, 17 fF). That gives 386 fF added on clk1 and 391 fF on clk250.

The data-to-clock phase is one parameter, ``clock_delay_ps``, the time from a data change at
the CML data input to the next rising zero crossing of the CML 1 GHz clock at its converter's
input. The demux bench measures the same delay at the tree's outputs, from a stream change to
the next rising crossing of c1. The tspc bench uses 355 ps, the typical value. The slow and
fast corners of the demux bench differ from it by less than 30 ps, which moves the capture
margin by less than 0.03.

The checks read q0 to q3 at each of 19 clk250 edges after 20 ns, compare 72 bits with the PRBS7
bits sent, and search only for the start of the word in the sequence. A swapped or reversed
output therefore fails at every alignment. A failed measure voids the run, both in signoff and
in ``tools/cmos/figures.py``.

For the capture margin the checks write clk1, data_out and stream_out to ``capture_waves.txt``
and call ``tools/cmos/capture_margin.py`` over the compared window. It takes every rising clk1
crossing and the nearest data crossing on each side, both at vdd/2. A data edge more than one
bit away does not count, so a run of equal bits does not read as extra margin. The d inputs of
shift1 to shift3 are left out, because they move one clock-to-q after clk1 by design. If the
script cannot run it prints an ngspice-style error, which voids the run.

=====================  ====================================================================
Figure                 Meaning
=====================  ====================================================================
capture_margin         least distance from a rising clk1 edge to a data edge at the d input
                       of shift0 or of the lone flop, in 1 ns bits, over the compared window
capture_setup_ps       least time from a data edge to the next rising clk1 edge
capture_hold_ps        least time from a rising clk1 edge to the next data edge
errors                 bits that differ from PRBS7 at the best word start
bits_compared          72
first_bit              index of the bit sent that q0 holds in the first compared word
converter_delay_*_ps   data converter, least and most over 8 rising and 8 falling inputs
clock1_delay_ps        CML clock rising crossing to clk1 at vdd/2; clock1_fall_delay_ps falling
clock1_duty_pct        clk1 duty cycle; converter_clock_duty_pct at the clock converter
clk1_*_time_ps         10 to 90 % edge times, also for clk250
divider_delay_ps       clk1 rising to clk250 rising, assumed under 1 ns
q_delay_*_ps           q0 to q3 after clk250 rising, least and most
cml_clock_edge_ns      first CML clock, clk1 and clk250 edges of the compared window
power_demux_uw         supply power of the tspc_demux_1to4 at 1 Gb/s PRBS7
power_flop_uw          supply power of the lone tspc_flop
power_converter_uw     vdd power of the data converter; power_driver1_uw, power_driver250_uw
=====================  ====================================================================

Results from ``signoff sim`` at the three corners, schematic:

=========  ======  =============  =========  ==============  ===============  =============  ==========  ===========
Corner     errors  bits_compared  first_bit  capture_margin  power_demux_uw   power_flop_uw  driver1 uW  driver250 uW
=========  ======  =============  =========  ==============  ===============  =============  ==========  ===========
typical    0       72             14         0.409           79.6             20.4           1120        275
slow       0       72             14         0.339           70.1             18.1           991         244
fast       0       72             18         0.449           89.9             23.2           1263        310
=========  ======  =============  =========  ==============  ===============  =============  ==========  ===========

These runs (tspc_typical, tspc_slow and tspc_fast) use clock_delay_ps = 355. At fast the first
compared clk250 edge falls one clk250 cycle later than at the other corners, so first_bit is
four higher.

The checks have known-answer tests in ``tests/test_cmos_tools.py``, run with
``python3 -m pytest tests/test_cmos_tools.py``. They drive the same control lines with ideal
waveforms whose delays, duty cycles, edge times and supply loads are known, and check that a
wrong bit, swapped outputs, a swapped clock edge and a missing or flat clk250 are caught. The
capture margin has its own tests on ideal waveforms, which check a known margin, a clk1
inverted so that its falling edge would be taken, the worse of the two d inputs in either
order, and a missing or garbled input.
