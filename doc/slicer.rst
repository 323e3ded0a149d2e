Slicer bank
===========

The slicer bank takes the CTLE's output and the 8 GHz clock, and makes three 8 Gb/s CML
streams: the even data, the odd data and the error bit. Every stage is an npn13G2 HBT latch on
vcc with tails from the ``bias_tail`` line, and the block sits in ``spice/slicer_bank.spice``.

===========================  =========  ======================================================
Port                         Direction  Level
===========================  =========  ======================================================
in_p, in_n                   in         CTLE output, common mode vcc - 0.5 V, up to 400 mV
                                        differential peaks
clk_p, clk_n                 in         8 GHz CML from clock_buffer, high at vcc, 300 mV swing
even_p, even_n               out        CML, high at vcc, 300 mV swing
odd_p, odd_n                 out        CML, high at vcc, 300 mV swing
error_p, error_n             out        CML, high at vcc, 300 mV swing
threshold0 .. threshold5     in         error threshold code at vdd levels, threshold5 is the
                                        MSB
vcc, vdd, vss                supply     2.5 V, 1.2 V, ground
bias_tail                    in         gate line of the 100 uA tail unit
===========================  =========  ======================================================

Samplers
--------

The even sampler is a master-slave flip-flop that takes its bit on the rising edge of
``clk_p - clk_n``. Its master is transparent while the clock is low and holds from the rising
edge, and the slave passes the held bit on while the clock is high. The odd sampler's master
holds from the falling edge, and a third latch retimes its bit to the rising edge. After the
rising edge at which even bit b(2k) appears, the odd output therefore carries b(2k-1), as
``doc/levels.rst`` requires. Both masters take their input from one data preamplifier with a
gain of about 3.8. The error sampler has the even sampler's timing behind its own
preamplifier.

Every latch has the usual three pairs: a track pair on the data, a cross-coupled hold pair, and a
clock pair below them that steers the tail from one to the other. Latches that drive an output
run at 800 uA (eight ``bias_tail`` units) into 375 ohm for the 300 mV swing. The odd slave and
the error master run at 600 uA into 333 ohm for a 200 mV swing, which keeps their hold pairs
0.1 V further from saturation. The two data masters run at 1.1 mA into 177 ohm for 195 mV, and
the data preamplifier at 2 mA into 99 ohm, because they drive the drawn block's wiring
(``doc/design_notes/layout-slicer-wiring.rst``).

Every latch carries a neutralizing capacitor from each input to its own side of the output,
one for each track device. They cancel the Cbc of the track pair, which otherwise kicks the
stage in front back towards its last decision just as it starts to regenerate. Without them the
data samplers showed 3.6 mV of hysteresis (``doc/design_notes/slicer-hysteresis.rst``). Each is
the kit's smallest cap_cmim, 1.14 by 1.145 um, about 2.14 fF at typical against the track
device's 1.80 fF Cbc. They replaced npn13G2 devices with their emitters on their bases, which
did the same job, but which the kit's model cannot settle without gmin stepping
(``doc/design_notes/slicer-neutralization-convergence.rst``).

Clock levels
------------

The clock pairs sit under track pairs whose emitters follow the input, about one Vbe below
vcc - 0.5 V. A clock shifted by one Vbe alone would leave them at 0.35 V Vce with their
base-collector junctions 0.5 V forward, so each side of the clock goes through an emitter
follower and a 1 kohm rppd, which adds 0.3 V at 300 uA. A cap_cmim of about 290 fF across the
resistor carries the edges. The shifted clock swings about 230 mV on each side in the schematic, which
still switches the 800 uA tails fully. In the drawn block at slow it swings only 160 mV, because
the 300 uA sinks cannot pull the wired ck lines down as fast as the buffer falls, and the
followers cut off on each falling edge (``doc/design_notes/slicer-clock-follower-slew.rst``).

Offset
------

The data preamplifier sets the input-referred offset. The kit draws the npn13G2 emitter area
once per instance with a 10 % sigma, whatever Nx or m is set to, so a single pair has about
3.7 mV of Vbe mismatch (1 sigma) and would use up the specification's 12.5 mV at three sigma. We
place six separate devices on each side of the preamplifier, which brings this to about 1.5 mV.
The masters decide while their outputs are still only a few times their input, so their own
hold pairs refer almost undivided to the master's input, and the preamplifier's gain is what
divides them (``doc/design_notes/slicer-offset-outliers.rst``). Load resistor mismatch adds
little, because a resistor error of dR/R refers to the input as dR/R times 2 kT/q.

Error sampler and threshold DAC
-------------------------------

The error bit is 1 when ``in_p - in_n`` is above the threshold. The error sampler's
preamplifier is an npn13G2 pair with split 200 uA tails and a 2.5 kohm rppd between its
emitters, so it stays linear across the whole 0 to 400 mV range. Its loads hang from a
common-mode resistor that puts the outputs (``a_p``, ``a_n``) near vcc - 0.35 V, high enough
that the input pair keeps its Vce on the largest input peaks. The gain is about 0.4.

The DAC steers current between the two loads. Each code unit is a hv NMOS of about 2.2 uA whose
gate line comes from a bank of 46 units taking 100 uA from a PMOS mirror of one ``bias_tail``
unit. A fixed group of 63 units always pulls on ``a_p``, and bit k adds 2^k units to ``a_p`` or
to ``a_n``. At code 0 both sides carry 63 units and the threshold is zero. Each code step moves
2.2 uA from one side to the other, which the degenerated pair balances with an input of about
6.3 mV. Two npn13G2V cascodes keep the units' drain capacitance off the preamplifier outputs.
Every unit stands on a hv NMOS switch of width proportional to its current (2 um by 0.45 um a
unit), the reference bank included, so all units see the same small drop, about 5 mV at typical
and 8 mV at slow. The switches sit at the bottom of the stack, below 0.5 V in operation, so the
codes drive them at vdd levels without a level shifter, and an lv inverter on vdd makes each
bit's complement. The switches are hv because the two supplies may come up in either order.
With vcc up and vdd still at 0 V the gate line rises towards vcc and the units' sources float
up to about 1.5 V, which lv switches would have across drain and source. The code inverters are
then the only lv devices in the block, and they never see more than vdd
(``doc/design_notes/slicer-dac-supply-order.rst``).

Note that the threshold scales with the rppd sheet resistance, about 10 % at the slow and fast
corners. The threshold loop in rx_logic takes that out.

Power
-----

=================================  ===========
Part                               vcc current
=================================  ===========
two data masters at 1.1 mA         2.2 mA
three latches at 800 uA            2.4 mA
two latches at 600 uA              1.2 mA
data preamplifier                  2.0 mA
clock followers                    0.6 mA
error preamplifier                 0.4 mA
DAC and its reference              0.48 mA
=================================  ===========

The codes draw only leakage from vdd. The slicer bench measures 22.66 mW at typical on the
extracted block (``signoff sim signoff/quillane.toml slicer --corner typical --out
build/runs/slicer_typical``), over the architecture's budget of 20 mW. The
faster masters and data preamplifier that the drawn wiring needs added about 4.5 mW
(``doc/design_notes/layout-slicer-wiring.rst``).

Benches
-------

``benches/offset.sp`` runs the clock at 8 GHz and ramps the input from -20 mV to +20 mV and back,
0.25 mV a clock period, through 50 ohm per side. The decisions are counted on each half of the
ramp, which gives a trip point going up and one coming down with 0.25 mV resolution. For each
data sampler the mean of the two is its offset and their difference its hysteresis
(``offset_even_mv``, ``hysteresis_even_mv``, ``offset_odd_mv`` and ``hysteresis_odd_mv``).
``offset_mv`` is the offset of whichever sampler has the larger magnitude in that run, with its
sign, and that is the figure the specification's row judges over 16 mismatch samples at
typical. For example, a sample with +3.1 mV even and -4.2 mV odd gives ``offset_mv`` = -4.2.
When both have the same magnitude and opposite signs the positive one is taken. A sampler whose
decision does not change within the ramp voids the run, so that sample fails the row.

``benches/slicer.sp`` drives the block from a 50 ohm source with 15 ps edges, PRBS7 at 16 Gb/s
and 150 mV differential peaks, with the clock through 50 ohm per side and its rising edges on
the centres of the even bits. Each output is loaded with an npn13G2 pair and 40 um of wire. The
bench prints:

==========================  =========================================================
Figure                      Meaning
==========================  =========================================================
errors, bits_compared       even and odd decisions against the sent PRBS7, 127 bits
output_least_mv             least differential output at the read instants
clock_to_output_ps          rising clock edge to the even output's crossing, mean
clock_to_output_odd_ps      the same for the odd output
power_mw                    the block's vcc and vdd power during the PRBS run
sensitivity_mv              least amplitude from 150, 20, 10, 5 and 2 mV that, with
                            every larger one, gives no error
threshold_code32_mv         error sampler trip point at code 32, ramp up and down
threshold_code63_mv         the same at code 63
dac_nonmonotonic_steps      DAC steps of a_p - a_n that do not move the right way
dac_least_step_ratio        least DAC step over the mean step
vce_least_v, vce_largest_v  extreme Vce of the active npn13G2 over 20 bits of PRBS7
==========================  =========================================================

Both decks hand their waveforms to ``tools/slicer/slicer_check.py``, whose tests are in
``tests/test_slicer_tools.py``. The Vce check reads the node names of both the schematic and
the extracted netlist.

The bank bench of ``signoff/slicer_bank.toml`` (``benches/slicer_bank.sp``, written by
``tools/slicer/write_bank_bench.py``) also prints the clock that the latches see and the headroom
of their tails, over the compared bits. ``tools/slicer/bank_headroom.py`` finds the tails in
ngspice's expanded listing of the netlist as simulated, schematic or extraction, as every
sg13_hv_nmos with its gate on ``bias_tail``, its source on ground and its drain on an HBT
emitter, which leaves out the clock followers' sinks and the DAC reference.

======================  ==============================================================
Figure                  Meaning
======================  ==============================================================
clock_swing_latch_mv    peak to peak of ``ck_p - ck_n``
clock_fall_slope_mv_ps  least slope of ``ck_p - ck_n`` over its falling crossings, from
                        +10 mV to -10 mV
clock_rise_slope_mv_ps  the same over its rising crossings
tail_vds_min_v          least Vds of any tail
======================  ==============================================================

The lines after the figures name the tail with the least Vds and give each side's least slope
across the differential edges (``ck_p`` falling and ``ck_n`` rising at a falling crossing).

Layout
------

The slicer bank is the one block drawn so far. ``layout/slicer_bank.cpp`` draws it device for
device on gdstk's C++ library, with the device cells in ``layout/devices.hpp``, and ``make
layout`` writes ``build/layout/slicer_bank.gds``. The npn13G2 and npn13G2V are the kit's fixed
cells from ``sg13g2_pr.gds``. MOS, rppd and cap_cmim cells are drawn by the program with the
kit's layers and rules. Every finger of a MOS with ``m`` or ``ng`` is drawn, and LVS merges
them back. A cap_cmim too small for the usual array of Vmim gets a single Vmim in its middle, and
the stack of its bottom plate then stands beside the plate, clear of the top plate's stack.

.. image:: plots/slicer_layout.png
   :width: 360

The block is 188.7 um wide and 351.8 um tall (the layout program's output), and signoff's
``slicer_bank.area_um2`` gives 66,191 um2 (``build/runs/slicer_bank_signoff_cmim``). The kit's
KLayout DRC is clean there, netgen's LVS matches the schematic, and the planted missing via
fails LVS. From the bottom up the block holds:

==========  ==========================================================================
Band        Contents
==========  ==========================================================================
Lower       odd_slave, odd_master, data preamplifier, even_master, even_slave, side by side,
            with their clock pairs in the top row next to the clock lines. The odd master
            is the even master's mirror image about the clock spine, with its p and n sides
            swapped, and the preamplifier's tail cells stand in the bottom row
Middle      the clock level shift, its two cap_cmim at the ends, and the ck_p and ck_n lines
Upper       odd_retime, error preamplifier, error_master, error_slave, with their clock pairs
            in the bottom row
Top         the threshold DAC, folded into seven rows, with the code inverters and the PMOS
            mirror in wells of their own (vdd and vcc)
==========  ==========================================================================

Each row of devices has a channel of Metal3 tracks above it, one track per net with a terminal
in the row. A terminal leaves its cell as a Metal2 stub that runs straight up to its net's
track. Nets that span rows have a Metal4 trunk of their own, and ck_p and ck_n run on Metal5
across the seven latches. Both halves of every pair are mirrored about the pair's centre, and
the neutralizing capacitors stand in the track rows beside the track devices, mirrored with
them. The data preamplifier's 6 + 6 input devices are common-centroid (pnnp, nppn, pnnp), and
the two sides of a differential net never take neighbouring tracks. d_p and d_n, which load the
preamplifier more than any other wiring, take the lowest lines of each channel, 2.4 um apart
and 1.2 um from every other line, and the in_p and in_n trunks run 2.5 um apart. vcc and vss
run as 4.5 um Metal4 trunks at both edges and 2.5 um tracks, so each edge trunk alone carries
the block's 9.9 mA at the kit's 2 mA per um of Metal2 to Metal5. Ptap strips stand at both
ends of every npn group.

Every port is labelled on metal in the top cell. The outputs, the threshold code, bias_tail and
vdd each run one Metal3 track out to the nearer side edge and are labelled there, and vcc and
vss are labelled where their tracks meet the left edge. in_p, in_n, clk_p and clk_n keep their
labels inside, on their trunk or track, because a run of 50 to 90 um to an edge would load the
input pins and the clock buffer.

The schematic keeps only the devices. The benches simulate Magic's extraction with each
device's parallel fingers merged into one device with ``m`` (``tools/layout/merge_fingers.py``,
``doc/design_notes/layout-extracted-fingers.rst``), which keeps Magic's wiring capacitance.
The extracted wiring on the fast nets is (``make layout``, ``build/layout/slicer_bank.spice``,
total capacitance per net, coupling counted on both nets):

=================  =============  ===================================
Net                Extracted      Schematic estimate it replaced
=================  =============  ===================================
ck_p, ck_n         44.4, 44.2 fF  16 fF
d_p, d_n           49.2, 50.3 fF  8 fF
me, mo, so, mr     22 to 36 fF    5 fF
in_p, in_n         33.9, 34.8 fF  8 fF
a_p, a_n           16.5, 17.0 fF  5 fF
=================  =============  ===================================

The drawn wiring is several times the estimates, and the masters could no longer forget their
last decision within a 0.3 UI eye. Both masters now run at 1.1 mA into 177 ohm loads, and the
data preamplifier, whose output delay set the sampling instant, at 2 mA into 99 ohm, each for
the same swing as before (``doc/design_notes/layout-slicer-wiring.rst``). The preamplifier's
loads are two parallel parts and its common-mode resistor three, to keep each rppd head within
its electromigration limit.

Results
-------

All figures are from the schematic, run with ``signoff sim signoff/quillane.toml BENCH``.

The offset bench on 16 mismatch samples at typical, with the drawn block's extraction (the
offset row of ``signoff run signoff/quillane.toml`` in CI's ``make check`` on a clean clone of
ddc24de, ``build/signoff/quillane/spec/offset``), gives:

=====================  =======  =======  ==================  ===================
Figure                 Mean     Sigma    Mean +- 3 sigma     Range
=====================  =======  =======  ==================  ===================
offset_even_mv         0.62     3.29     -9.25 to 10.48      -3.55 to 5.67
offset_odd_mv          0.64     3.36     -9.42 to 10.71      -4.50 to 7.49
offset_mv (worse)      0.67     3.81     -10.76 to 12.09     -4.50 to 7.49
=====================  =======  =======  ==================  ===================

The worse sampler was the even one in 8 samples and the odd one in 8. The specification's row
allows 12.5 mV and is met at 12.09 mV, but our own design target of 8 mV at three sigma is
missed. Before the data preamplifier went to 2 mA into 99 ohm the same bench gave -6.90 to
7.73 mV on the drawn block (CI's run of d22c7a5) and -7.23 to 7.85 mV on the schematic
(``doc/design_notes/slicer-offset-extracted.rst``). The even and odd offsets of a sample move together, so the shared
preamplifier is the first place to look. The hysteresis is 2.1 to 3.5 mV, against 1.2 to
1.9 mV in the schematic's runs without mismatch before the change. The target is on ``signoff/pending`` as ``offset_target``. 16 samples pin sigma
down only to about 20 %.

These figures are from the block with npn13G2 neutralizers. With the cap_cmim neutralizers the
same bench by hand (``build/runs/offset_typical_cmim``, extracted block) gives -9.08 to
11.05 mV for ``offset_mv`` (mean +- 3 sigma) and 1.7 to 3.7 mV of hysteresis
(``doc/design_notes/slicer-neutralization-convergence.rst``).

The slicer bench on the extracted block with cap_cmim neutralizers and hv DAC switches gives
(``signoff sim signoff/quillane.toml slicer --corner CORNER --out build/runs/slicer_CORNER``):

==========================  =========  =========  =========
Figure                      typical    slow       fast
==========================  =========  =========  =========
errors (of 122 compared)    0          0          0
output_least_mv             239.7      226.6      240.5
clock_to_output_ps          31.0       36.0       26.0
clock_to_output_odd_ps      29.3       34.3       24.3
power_mw                    22.66      20.68      24.52
sensitivity_mv              2          5          2
threshold_code32_mv         196.9      214.8      179.9
threshold_code63_mv         396.3      434.0      362.1
dac_nonmonotonic_steps      0          0          0
dac_least_step_ratio        0.995      0.991      0.998
vce_least_v                 0.45       0.40       0.50
vce_largest_v               1.32       1.30       1.33
==========================  =========  =========  =========

With the npn13G2 neutralizers the DAC sweep's operating point at code 61 failed at slow
(``doc/design_notes/slicer-bench-slow-dac-operating-point.rst``). With the cap_cmim neutralizers
the whole sweep runs at every corner. At slow the least amplitude without error was 5 mV,
where the schematic gave 2 mV. The clock to output is longer than the schematic's 18.9 ps at
typical, because the drawn masters and slaves drive 21 to 34 fF of wiring. The sensitivity is the least
amplitude tried, and a noiseless transient proves no error rate. The least Vce is below the
0.6 V floor of ``doc/levels.rst``, on the pairs of the latches that swing 300 mV
(``doc/design_notes/slicer-latch-vce.rst``). The DAC figures are taken without mismatch.
