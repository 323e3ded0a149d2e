Logic flow
==========

``rx_logic`` goes from RTL to a routed block through the stock OpenROAD flow scripts (ORFS) on
the ihp-sg13g2 platform. ``flow/flow.sh`` first runs the tspc bench at slow and fast for the
output delays of the TSPC stages that launch rx_logic's inputs, then runs ORFS's Makefile with
``flow/config.mk``, ``flow/rx_logic.sdc`` and the hook scripts beside them. Every result lands in
the output folder, ``build/flow`` by default, and each run starts from an empty one::

    make flow

The flow bench, ``benches/flow/flow.py``, runs the same script on 2 threads and then times the
routed block again, one stdcell corner at a time, for the sign-off's flow rows.

Settings
--------

=============================  ==================================  ===========================================
Setting                        Value                               Why
=============================  ==================================  ===========================================
SYNTH_HDL_FRONTEND             slang, on rtl/\*.sv                 ORFS reads the SystemVerilog itself
ABC_CLOCK_PERIOD_IN_PS         8000                                the word clock, not clk250's 4 ns
CORNERS                        slow fast                           repair at both stdcell corners
SLOW_LIB_FILES                 sg13g2_stdcell_slow_1p08V_125C
FAST_LIB_FILES                 sg13g2_stdcell_fast_1p32V_m40C
LIB_FILES                      the slow Liberty                    synthesis maps at the slow corner
HOLD_SLACK_MARGIN              0.05 ns
SETUP_SLACK_MARGIN             0
TNS_END_PERCENT                100
CORE_UTILIZATION               40 %
PLACE_DENSITY                  0.60
CTS_CLUSTER_SIZE               8                                   Liberty's fanout limit of 8
CTS_BUF_DISTANCE               100 um
SKIP_CTS_REPAIR_TIMING         1                                   repair runs in flow/post_cts.tcl
MAKE_TRACKS                    Metal1 to Metal5, 0.48 by 0.42 um   on the cells' pin grid
FASTROUTE_TCL                  adjustment 0.3, Metal2 to Metal5
FILL_CELLS                     sg13g2_fill_1 sg13g2_fill_2         no decap, placed before detailed routing
=============================  ==================================  ===========================================

The Liberty files are the kit's, from ``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib``.

==============================  ============================================================
Hook                            What it does
==============================  ============================================================
flow/word_clock_buffer.tcl      after the floorplan, a buffer of its own for the word clock's
                                registers, and word_clk moved onto its output
flow/pre_pdn.tcl, post_pdn.tcl  the buffer's dont_touch lifted while the grid connects its
                                supply pins, and both pins checked
flow/post_cts.tcl               the SDC read again with the tree built, then setup and hold
                                repair and detailed placement
flow/fill_before_route.tcl      fillers placed before detailed routing
==============================  ============================================================

Constraints
-----------

clk250 has a 4 ns period. word_clk is a clock generated from clk250 and divided by 2, so its
8 ns is held at the slow corner like every other path. Both clocks take 0.2 ns of uncertainty
for setup and 0.05 ns for hold, and every cell and net delay is derated by 5% (0.95 early,
1.05 late) at both corners. Inputs are driven by sg13g2_buf_4 and outputs carry 10 fF.

The TSPC stages launch the 64 data and 4 error inputs on the rising clk250 edge, and rx_logic's
capture flops take them on the falling edge, so setup and hold each see half a cycle. Their input
delays are the least and most delay from a clk250 edge to a change at q0 to q3 that the tspc
bench measures (``q_delay_min_ps``, ``q_delay_max_ps``). ``flow/tspc_delays.py`` reads them from
the bench's two run logs and writes them as Tcl for the SDC. A timing session that loads one
stdcell corner names it in TIMING_CORNER and takes that corner's delays. The flow itself loads
both corners in one session, so it takes the slow corner's longest delay and the fast corner's
shortest for every check.

======  ===========  ==========  ==========================================
Corner  Least delay  Most delay  Run
======  ===========  ==========  ==========================================
slow    181.37 ps    273.67 ps   ``make flow``, build/flow/tspc_slow
fast    93.59 ps     141.74 ps   ``make flow``, build/flow/tspc_fast
======  ===========  ==========  ==========================================

These come from the schematic. The tspc bench's slow and fast corners are the slice's (1.14 V,
85 C and 1.26 V, -25 C), which lie inside the stdcell Liberty corners that time rx_logic. The
clean-clone CI run of 8dd336d gave the same values. Each tspc run takes about 390 CPU seconds.

The APB inputs and the word, code, state and APB outputs take 2 ns budgets on word_clk, with
no hold allowance on either side. pwdata[31:14] reach no register, because the registers hold
bits 13:0 of the 32-bit bus. Their input delays constrain no path and the flow's warning about
them (RSZ-0104) is expected. Every port budget counts from the registers' mean clock arrival
(``at_mean_arrival`` from ``/opt/signoff/sdc.tcl``). For the TSPC inputs that assumes clk250
reaches the TSPC stages at the same time as the logic's registers.

reset sets the synchronisers of both clock domains at once and they release it, so it takes a
4 ns bound from the port and no hold check. The word_clk output is the clock itself and has no
output delay.

The word clock tree
-------------------

The divider's flop drives word_clk. Left alone, ORFS puts the port's buffer on that net and the
tree builder then skips the whole word clock, so flow/word_clock_buffer.tcl gives the 736
register clock pins a buffer of their own and leaves the divider's feedback and the port on the
divider's net. The SDC declares word_clk on that buffer's output once it exists, since the tree
builder stops at a generated clock on the divider's own output. The faults met on the way are in
``design_notes/flow-word-clock-buffer.rst``.

Flow bench
----------

The bench runs ``flow/flow.sh`` into its run folder (SIGNOFF_DIR under ``signoff``, else
``build/runs/flow``) with NUM_CORES=2. ``benches/flow/timing.tcl`` then opens the final ODB in
OpenROAD once for each stdcell corner with that corner's Liberty alone, extracts parasitics
with the platform's OpenRCX rules, reads ``flow/rx_logic.sdc`` with the tree built and reports
the worst path of each path group for setup and hold. The flow's own session mixes corners in a
generated clock's latency, so its figures are not used. The same extraction serves both corners,
since the platform has one set of rules.

============================  =================================================================
Figure                        Meaning
============================  =================================================================
setup_slack_slow_ns           worst setup or recovery slack at the slow corner, every path group
setup_slack_fast_ns           the same at the fast corner
hold_slack_slow_ns            worst hold or removal slack at the slow corner
hold_slack_fast_ns            the same at the fast corner
route_violations              violations after detailed routing
cells                         instances in the routed block, fillers aside
cell_area_um2                 their area
utilisation_pct               cell area over core area
die_width_um, die_height_um   die size
flow_wall_s                   wall time of flow/flow.sh, tspc runs included, when the bench runs it
============================  =================================================================

Each slack is the least over the reported paths and must equal report_worst_slack's figure.
Both clocks must have a path in every report. The violation count comes from the final DRC
report and must agree with the router's log of its last iteration. A missing or unreadable
report, a failed tool, a disagreement or a cell with an open supply pin makes the bench exit
non-zero without figures. To time a finished flow without running it again::

    python3 benches/flow/flow.py --flow build/flow --out build/runs/flow

Results
-------

These figures come from ``make flow`` on rx_logic as committed in 0ae16e4 (build/flow), timed
by ``python3 benches/flow/flow.py --flow build/flow --out build/runs/flow``, on the routed
layout with OpenRCX parasitics. ``signoff sim signoff/quillane.toml flow --out
build/runs/flow_bench_trial/signoff``, which runs the whole bench on the same RTL, gave the same
slacks, cells and violations in 1,344 s of wall time. The machine was shared with other runs.

=================================  ============================================================
Figure                             Value
=================================  ============================================================
Cells after synthesis              4,159
Cells after the flow               4,799, with 875 flip-flops, 446 clock buffers and inverters
                                   and 566 repair buffers
Cell area                          88,338 um²
Die                                467.35 by 467.35 um
Utilisation                        47.5 % of the core
Setup slack, slow / fast           1.0556 / 1.4696 ns
Hold slack, slow / fast            0.1834 / 0.0436 ns
Detailed-routing violations        0, after 1,261 at the first iteration
Wall time, 2 threads               1,361 s for ``make flow``, of which 966 s in ORFS (detailed
                                   routing 703 s, global routing 126 s)
CPU time                           2,487 s, the two tspc runs included
=================================  ============================================================

The worst setup path at both corners is a data input into its falling-edge capture flop, the
half cycle. The worst hold path at both corners is an APB input into a control register, with
its budget's 0 ns of hold allowance. The TSPC inputs keep 2.13 ns of hold slack at slow and
2.04 ns at fast, more than clk250's tree takes from the port to the registers (0.52 to 0.66 ns
at slow, 0.23 to 0.30 ns at fast), so the mean-arrival assumption above does not decide them.

The word clock's registers see their clock 1.68 to 2.06 ns after a clk250 edge at the port at
slow, and 0.73 to 0.91 ns at fast. The capture flops' data therefore reaches the pair registers
with 0.78 ns of hold slack at slow and 1.43 ns at fast, and 2.41 and 2.07 ns of setup slack. These
latencies and paths are in ``clock_latency.rpt`` and ``crossing.rpt`` in each corner's folder
of the bench.

The routed block (``make plot-flow``, from the GDS of ``make flow``):

.. image:: plots/rx_logic_layout.png
   :width: 480

Not run
-------

The flow's LVS target fails as installed and was not used, and no KLayout DRC deck was run on
the GDS. The router's own checks and the flow's antenna check are all that the layout has been
through. Timing at the typical corner and with corner-specific parasitics was not run.
