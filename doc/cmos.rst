CMOS back end: bias, converters and TSPC stages
===============================================

The last 1 GHz CML streams leave the HBT demux tree on vcc levels. Each stream goes through a
cml_to_cmos converter to a rail-to-rail vdd signal and into a tspc_demux_1to4, which shifts four
bits in at 1 GHz and hands them to rx_logic as a word at 250 MHz. The 1 GHz CML clock from
divider_rank3 goes through its own cml_to_cmos and a clock_driver onto clk1. A tspc_divider
divides clk1 by four, and a second clock_driver puts the result onto clk250. bias_generator
serves the whole slice, the CML blocks through bias_tail and the converters through bias_cmos.

All figures below come from schematic runs. The tspc bench figures are from benches/tspc.sp at
each corner, run as ``signoff sim signoff/quillane.toml tspc --corner typical,slow,fast --out
build/runs/tspc`` unless another run is named. Figures from hand decks that the tree does not
keep are recorded in the design notes named below.

Blocks
------

==============  =========================================  ===========  ======================
Block           Ports                                      Budget       Measured at typical
==============  =========================================  ===========  ======================
bias_generator  iref bias_tail bias_cmos vcc vdd vss       2.5 mW       2.32 mW, iref apart
cml_to_cmos     in_p in_n out vcc vdd vss bias_cmos        0.5 mW       0.34 mW on vdd
clock_driver    in out vdd vss                             1 mW         1.51 mW at 1 GHz,
                                                                        0.37 mW at 250 MHz
tspc_flop       d clk q vdd vss                            dynamic      21 uW
tspc_divider    clk out vdd vss reset                      dynamic
==============  =========================================  ===========  ======================

tspc_demux_1to4 (d clk1 clk250 q0 q1 q2 q3 vdd vss) is a hierarchy file holding eight
tspc_flop and no device of its own. It draws 85 uW at 1 Gb/s PRBS7. The converter also draws
about 8 uA per side from the CML output that drives it, through its input dividers.

bias_generator
--------------

The 100 uA reference goes into a diode-connected bias_tail unit (``sg13_hv_nmos w=10u l=1u
ng=2``). A second tail unit copies the reference into an hv PMOS mirror on vcc, which feeds
four diode-connected bias_tail units with 400 uA and two diode-connected bias_cmos units
(``sg13_lv_nmos w=4u l=0.5u``) with 200 uA. Every unit on a line therefore copies 100 uA, and
the line sees a quarter (bias_tail) or a half (bias_cmos) of one unit's impedance. Each line
carries 1.35 pF of cap_cmim to vss, because hundreds of tail gates hang on bias_tail and every
converter tail switches at 1 GHz. The bias_cmos diodes never see more than their own gate
voltage (0.51 to 0.61 V), so they are safe although their current comes from vcc.

Each line has a start-up aid that is off at DC, so that the slice biases up in about 12 ns
after power-up instead of about 0.1 us (``design_notes/lane-bias-startup.rst``). The same note
records the generator's draw and its line levels at DC, from an operating point of the
generator alone on a hand deck that the tree does not keep.

A unit copies the reference best near the diode's own drain voltage, and away from it the
unit's output conductance moves the current. ``design_notes/cmos-bias-strap.rst`` records the
unit currents of a hand deck with one unit on each line, over the corners and at two drain
voltages. A block that needs a tail current to better than the spread recorded there should
keep its tail near the diode's drain voltage.

Note that at the slow corner ngspice finds the operating point of bias_generator only after gmin
stepping, and in the tspc bench only after source stepping.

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

Four inverters with a fan-out of about three drive the clock net, which carries about 0.55 pF
(see Testbench). The last stage is 44 um/96 um, and the PMOS are 2.2 times the NMOS everywhere,
so rise and fall times stay within 5 ps of each other. With the full load the clk1 edges (10 to
90 %) take 53 to 56 ps at typical, 72 to 76 ps at slow and 40 to 41 ps at fast. The driver is
non-inverting.

At 1 GHz the driver draws 1.51 mW at typical, above its 1 mW budget. About 0.8 mW of that is
the clock net itself, and most of the rest charges the driver's own last two stages. The driver
was first sized for 0.45 pF and resized once the slice's load was measured, see
``design_notes/cmos-clock-load.rst``. The resize kept the clock path's delay within 3 ps of the
old driver's at every corner.

TSPC stages
-----------

tspc_flop is the usual nine-transistor positive-edge TSPC flop with an output inverter, plus a
keeper. While clk is low the output stage's node third sees only off devices, and the slice
holds clk1 low through the whole reset. A weak keeper (0.15 um by 0.5 um, gated by q) therefore
closes third and the output inverter into a latch. Its NMOS returns through the stage's own
pull-down, which second turns off, so the keeper never fights a rising third. It adds 6 to 14 ps
of clock-to-q delay and leaves the capture aperture within one 10 ps step of the flop without
it (``design_notes/cmos-tspc-floating-node.rst``).

A clock pin of tspc_flop takes at most 6.34 fF of charge per edge over vdd (fast), and 4.7 to
5.2 fF on average over the edges, depending on the corner. A tspc_divider clock pin takes up to
15.9 fF. The tspc bench measures both at every corner.

tspc_divider is a two-stage Johnson counter built from the same stages, counting on the rising
clk edge. Its reset acts on the state nodes, so it works with clk stopped, as the slice needs.
While reset is asserted, a PMOS on each stage's dynamic node holds both stage outputs low, so out
and clk250 stand low. The first stage's input is nand(feedback, reset_b), which agrees with that
state, so a clock edge during reset changes nothing. After release the counter steps through
00, 10, 11 and 01, and out rises one divider delay after the second rising clk edge
(``design_notes/cmos-divider-reset.rst``). Both dynamic nodes carry the flop's keeper.

With clk1 and clk250 both low through reset, every TSPC node that drives a gate sits at a rail,
because a flop whose clock is low has only third as a dynamic node. The tspc bench reads them
all just before the release.

The divider counts on the rising edge because its delay plus the driver's (270 to 510 ps) puts
the clk250 edge near the middle of the 1 GHz bit that the shift flops hold. A flop's output moves
at most about 275 ps after its clock edge, so the load flops see settled data. The narrowest case
is fast, where clk250 comes 270 ps after clk1 and the shift outputs have moved by about 140 ps.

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
Data converter, CML data to out             127 to 154 ps  153 to 213 ps  94 to 145 ps
Clock converter and driver, rising edges    377 ps         475 ps         309 ps
Clock converter and driver, falling edges   352 ps         511 ps         259 ps
Divider and driver, clk1 to clk250 rising   368 ps         511 ps         271 ps
q0 to q3 after clk250 rising                130 to 194 ps  181 to 274 ps  94 to 142 ps
Duty cycle, clock converter output          48.8 %         53.9 %         46.6 %
Duty cycle, clk1                            47.6 %         53.7 %         45.1 %
clk1 edges, 10 to 90 %, rise / fall         56 / 53 ps     76 / 72 ps     41 / 40 ps
clk250 edges, 10 to 90 %, rise / fall       55 / 52 ps     75 / 71 ps     41 / 39 ps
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
typical    0.401           571               401               build/runs/tspc
slow       0.330           590               330               build/runs/tspc
fast       0.435           517               435               build/runs/tspc
=========  ==============  ================  ================  ==============

These are ``signoff sim`` runs of benches/tspc.sp at clock_delay_ps = 355 (schematic). The slow
corner is the tightest, because its clock path is the slowest and the capture sits late in the
bit. Before the clock nets carried the slice's whole measured load (0.42 pF, the same command
on the tree of 1b59d56), the margins were 0.409, 0.339 and 0.449. The demux bench's own values
(``signoff sim signoff/quillane.toml demux --corner C --out build/runs/demux_C`` at slow and fast
on the tree of 5b11c8b, schematic) at slow (334 ps) and fast (390 ps, 407 ps at most for e) move
the edge by less than 55 ps. Hand runs of the earlier deck at other values of clock_delay_ps, which
the tree does not keep, are recorded in ``design_notes/timing-tspc-phase.rst``.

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
tspc_divider, whose output reaches clk250 through the second clock_driver.

Reset is held high through the operating point. The CML clock source stands still (p low) until
its first rising crossing at 8.355 ns, as the slice's 1 GHz clock does while reset holds
divider_rank3, and reset falls through vdd/2 30 ps before that. In the slice the first clk1
edge follows the release by a few hundred picoseconds more (the CML dividers start first), so
the bench is the harder case for the divider's recovery.

Both clock nets carry the whole slice's clock load. Its figures sit in one bench part,
``benches/parts/clock_load.spice``, for every bench that carries that load.

=================  =======  ==========================================================
Parameter          Value    Source
=================  =======  ==========================================================
clock_pin_cap      6.7 fF   one tspc_flop clock pin, above the largest charge per edge
                            over vdd that the tspc bench measures at any corner
clock_wire_cap     60 fF    about 300 um of clock wire at 0.2 fF per um
logic_clock_cap    18.4 fF  rx_logic's clock input, an sg13g2_buf_16 A pin, the largest
                            Liberty capacitance of the three stdcell corners
=================  =======  ==========================================================

Each net carries 68 tspc_flop clock pins, and clk1 also carries the divider. The pins present
as instances are real (four shift pins and the lone flop on clk1, four load pins on clk250, and
the divider), and the bench adds the other 63 and 64 pins from clock_pin_cap, with the wire and
the logic's input. That puts about 0.55 pF on clk1 and 0.53 pF on clk250.

A 0 V source in front of each real clock pin (``vpin_flop``, ``vpin_shift``, ``vpin_load`` and
``vpin_divider``) carries its current. ``tools/cmos/clock_checks.py`` splits each current at
the midpoints between clock crossings, so every edge owns one piece, and divides the charge of
each piece by vdd and by the number of pins behind the source. ``clock_pin_ff`` is the largest
over both edges, both nets and the compared window, and ``clock_pin_spare_ff`` is clock_pin_cap
less that figure. A charge against the edge's direction voids the run.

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

For the release phase the checks write reset, clk1, clk250 and the pin currents to
``clock_waves.txt`` for ``tools/cmos/clock_checks.py``. It counts the rising clk1 crossings
between the fall of reset and the first rising clk250 crossing after it. The divider is designed
for 2. A divider that starts from any other state reads 1, 3 or 4, so a reset that does not act
shows in three cases of four. A clk1 crossing while reset is still asserted voids the run, because the reset would then be
tested with a running clock.

The checks also read every TSPC node that drives a gate (first, second, third and q of each
flop, and every stage node of the divider) 0.2 ns before the release, and print the largest
distance from the nearer rail. A node that floats reads tens or hundreds of millivolts there.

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
release_clk1_edges     rising clk1 edges from the fall of reset up to the first rising clk250
                       edge
clock_pin_ff           largest charge per edge over vdd of one tspc_flop clock pin, in fF;
                       clock_pin_mean_ff is the mean over all edges
divider_clock_pin_ff   largest charge per edge over vdd of the tspc_divider clock pin, in fF
clock_pin_spare_ff     clock_pin_cap less clock_pin_ff
hold_level_worst_mv    largest distance from the nearer rail of a gate-driving TSPC node,
                       0.2 ns before the release
=====================  ====================================================================

Results from ``signoff sim`` at the three corners, schematic:

=========  ======  =============  =========  ==============  ===============  =============  ==========  ===========
Corner     errors  bits_compared  first_bit  capture_margin  power_demux_uw   power_flop_uw  driver1 uW  driver250 uW
=========  ======  =============  =========  ==============  ===============  =============  ==========  ===========
typical    0       72             16         0.401           85.2             21.2           1508        373
slow       0       72             16         0.330           74.7             18.7           1332        330
fast       0       72             16         0.435           97.7             24.6           1702        421
=========  ======  =============  =========  ==============  ===============  =============  ==========  ===========

=========  ==================  =============  =================  ====================  ==================  ===================
Corner     release_clk1_edges  clock_pin_ff   clock_pin_mean_ff  divider_clock_pin_ff  clock_pin_spare_ff  hold_level_worst_mv
=========  ==================  =============  =================  ====================  ==================  ===================
typical    2                   5.99           4.90               15.07                 0.71                0.028
slow       2                   5.66           4.67               14.32                 1.04                0.041
fast       2                   6.34           5.16               15.87                 0.36                0.016
=========  ==================  =============  =================  ====================  ==================  ===================

These runs (``build/runs/tspc``) use clock_delay_ps = 355. The divider now starts in the same
phase at every corner, so the first compared word starts at the same bit everywhere.

The checks have known-answer tests in ``tests/test_cmos_tools.py``, run with
``python3 -m pytest tests/test_cmos_tools.py``. They drive the same control lines with ideal
waveforms whose delays, duty cycles, edge times, supply loads, pin capacitors and node levels
are known, and check that a wrong bit, swapped outputs, a swapped clock edge, a missing or flat
clk250, a clock that runs through reset, a 250 MHz phase one edge late, and a missing hold node
or pin source are caught. The capture margin has its own tests on ideal waveforms, which check a
known margin, a clk1 inverted so that its falling edge would be taken, the worse of the two d
inputs in either order, and a missing or garbled input. clock_checks.py has tests of the same
kind: a known count and every wrong phase, known pin capacitances with the larger pin and the
larger edge in either order, a reversed source, and a missing, garbled or absent file.
