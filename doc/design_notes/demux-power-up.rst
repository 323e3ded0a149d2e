Demux bench: power-up in place of the operating point
=====================================================

What failed
-----------

The demux bench now drives rank 1 from slicer_bank and clock_buffer and loads every output of
the tree with its cml_to_cmos, and the clock converter with clock_driver. In the first version,
which also carried a tspc_flop on each data converter, and with the old bench's aids
(``.option rshunt=1e9`` and a nodeset on the bias lines) its DC operating point failed at
typical, as the first converter on the tree had done (``demux-operating-point.rst``). Before
any stepping ngspice printed "The temperature limiting function received NaN", then gmin
stepping, source stepping and the transient operating point failed in turn after about two
minutes of CPU, with every node of the tree at NaN (the first version of the bench, which the
tree does not keep, typical, schematic).

The power-up transient that replaced it then stopped now and then with "timestep too small",
at the end of the supply ramp or at the first clock edges after the quiet part of the power-up.
The device named was nearly always the clock transistor on the hold side of the error
decimator's last latch (``xtree.xdecimator.xlatch1_slave.xqclock_n``), once the clock buffer's
input transistor, and every failing log but that one carries the NaN message above. Each row
below is one run, schematic, made while the bench was designed. Their folders are not kept in
this tree, and the runs that were made again in it are listed further down.

================  ==========  ========  =====  =================  ======================
Run               Corners     Clock at  Step   Other              Result
================  ==========  ========  =====  =================  ======================
ex_klu_20p        typical     5 ns      20 ps  bias from sources  fails at 0.95 ns
ex_klu_20p_dense  typical     5 ns      20 ps  dense supply ramp  fails at 5.50 ns
demux_pu1, _sf    all         16 ns     5 ps   tspc_flop loads    runs through
demux_10p_sf      slow, fast  12 ns     10 ps  tspc_flop loads    slow fails at 12.13 ns
demux             all         12 ns     5 ps                      slow fails at 12.50 ns
demux_rshunt      all         12 ns     5 ps   rshunt             runs through
demux_10p26       typ., slow  26 ns     10 ps  rshunt             both fail at 26.1 ns
demux_24          slow, fast  24 ns     5 ps   rshunt             slow fails at 24.31 ns
demux_25          all         25 ns     5 ps   rshunt             slow fails at 25.31 ns
late data         slow        24 ns     5 ps   data from 26 ns    fails at 24.19 ns
demux_16          all         16 ns     5 ps   rshunt             runs through
================  ==========  ========  =====  =================  ======================

In a hand run at slow (clock at 12 ns with a softened first nanosecond, which failed at
12.935 ns) the named transistor was off and quiet up to the failure: Vbe 0.431 V, Vbc -0.493 V,
6 nW and 2.6 mK of self-heating. With itl4 at 100, gmin at 1e-9 or rshunt at 1e7 the run
failed at the same instant, Gear integration failed earlier, and the sparse solver failed where
KLU did (hand edits of the same deck, which the tree does not keep).

Cause
-----

Not found. A NaN enters the Newton iteration at the onset of activity, and the VBIC self-heating
limiter of the first HBT checked reports it. At slow it came every time the clock started into a
fully settled slice (24 and 25 ns, with or without data), and not when it started while the bias
lines were in their last percent (12 and 16 ns). Which device produces it is not known. The
kit's MOS and resistor models run through OSDI and do not limit a large Newton step, which the
lane's operating-point failure also points at (``lane-operating-point.rst``). No node voltage or
device current in the probes was out of the ordinary, and the passing runs read every bit
correctly, so we treat it as a simulator limit and not as a fault of the circuit.

Runs in this tree
-----------------

The bench as it stands (``benches/demux.sp``, clock at 16 ns) was run at each corner with
``signoff sim signoff/quillane.toml demux --corner C --out build/runs/demux_C`` on the tree of
5b11c8b, schematic. It ran through at typical, slow and fast, met every demux row, and printed the
figures recorded for demux_16 (``doc/demux.rst`` has them). It took 423, 397 and 473 s of CPU.

The slow failure was made again by hand, schematic, in a deck that the tree does not keep. That
deck is the one that ``tools/demux/write_bench.py`` writes with ``START`` at 24 ns (and the times
that follow from it), under the header of signoff's slow deck. It stopped with "timestep too small"
at 24.31 ns after 200 s of CPU, as demux_24 did, with the NaN message first and the same
decimator transistor named. Between the two the log has six "singular matrix" warnings for the
internal node of an rppd load in the slicer bank's amplifier (``xslicer.xamp.xrload_n``).
Whether the earlier logs had them is not recorded. They come after the NaN message, so they may
be its result rather than its source. The other rows of the table were not run again.

Fix
---

The bench starts from a power-up transient (``uic``). vcc, vdd, iref, the clock's and the data
source's common modes and the set code bits ramp from 0 V over 1 ns, with reset held and clock
and data standing still. Clock and data start at 16 ns and reset is released 1.1 ns later, with
the same clock phase as before. The checker requires bias_tail and bias_cmos to lie within 1 %
of their level (mean over the last nanosecond) before the compared part begins at 20.5 ns, and
prints the time at which they do as ``bias_settle_ns``, so a slower start fails the run
instead of skewing its figures. The slicer's threshold DAC is still rising then at slow
(``slicer-threshold-power-up.rst``), but by 20.5 ns it has passed about 150 mV. So the bench
sends its short bits at 75 mV, and the error stream's own comparison shows any bit that the
unsettled threshold gets wrong.

The run keeps a 5 ps step limit with KLU. Against 2 ps with the default solver this moved
``margin_rank1`` by 0.002 and every other figure by less than 0.2 ps, and took 397 CPU s instead
of 924 s for the same 19 ns (``ex_2p`` and ``ex_klu_5p``, typical, bias lines from sources). A
1 Gohm leak on every node (``rshunt``) stays in the deck. It moved no timing figure at typical
and fast by more than 0.1 ps and no margin at all (``demux`` against ``demux_rshunt``), and it
moved the slow failure without removing it. The clock start of 16 ns is one at which all three
corners ran through (``demux_16`` and the runs on the tree of 5b11c8b), not a cure, so a change
anywhere in the slice can bring the failure back. It then shows as a run that gives no figures,
never as a wrong figure. The drawn slicer bank did bring it back, and the start is now 18 ns
(``demux-extracted-slicer-timestep.rst``, which also shows that the device named in the log is
only the first self-heating HBT that ngspice loads).

The tspc_flop on each converter cost about a fifth of the CPU time, and each is now a 4 fF
capacitor for its d pin.
