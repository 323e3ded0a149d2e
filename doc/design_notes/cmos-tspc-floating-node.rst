TSPC flop output node with the clock stopped
============================================

What failed
-----------

In the slice, reset holds divider_rank3, so clk1 stands at 0 V until reset is released. With
clk low, the output stage of tspc_flop sees only off devices on its node third: the pull-up's
gate is second, which the precharge device holds high, and the pull-down goes through the clock
device. third then floats on leakage, and q sits wherever the output inverter puts it.

A power-up run of one tspc_flop and the old tspc_divider, with vdd ramped from 0 V over 1 ns,
reset high and the clock held low (a hand deck that the tree does not keep, typical, schematic,
uic), left third at 0.63 V and q at 0.41 V after 12 ns, whatever d held. The DC operating point of
the same circuit put third at 0.96 V, a level set by gmin. With q in the middle of the rail, the
next stage draws crowbar current, and the lane's operating point has one more undefined node.

Cause
-----

A TSPC output stage is dynamic while its clock is low. That is harmless at 1 GHz, where the node
is rewritten every nanosecond, but the slice stops the clock for as long as reset is asserted.

Fix
---

A weak keeper now closes third and the output inverter into a latch: ``xkeep_p`` from vdd and
``xkeep_n`` to ground, both gated by q and both 0.15 um by 0.5 um. The NMOS returns through
``xlatch_pull_down`` rather than straight to vss, so it lets go as soon as second falls and
does not fight a rising third during capture.

We tried a plain keeper inverter first (both devices 0.15 um by 1 um, the NMOS to vss). It
slowed the falling q by 20 ps at typical, because the NMOS held third down while second was
still falling. The return through latch_pull_down cut that to 11 ps.

The capture aperture was swept in 10 ps steps with 61 flops at 1 GHz, each with its own data
phase, 12 fF on q and the clock through 20 ohm with 60 ps edges (hand decks without and with
the keeper at each corner, which the tree does not keep, schematic). The failing window is the
range of data edges, relative to the clock edge, that gave a wrong bit.

=======  ===================  ===================  ======================  ======================
Corner   Window, no keeper    Window, keeper       Clock to q, no keeper   Clock to q, keeper
=======  ===================  ===================  ======================  ======================
typical  -40 to +30 ps        -40 to +30 ps        97 / 155 ps             105 / 167 ps
slow     -50 to +40 ps        -50 to +40 ps        127 / 206 ps            137 / 220 ps
fast     -20 to +20 ps        -20 to +30 ps        77 / 120 ps             83 / 129 ps
=======  ===================  ===================  ======================  ======================

Clock to q is given for a rising and a falling q. The window moves by at most one 10 ps step,
against a capture margin of at least 300 ps. The extra clock-to-q delay shows up in the tspc
bench's q_delay figures, which rx_logic's input constraints take.

The same hand power-up deck with the keeper brings third to 1.2 V and q to 0 V. In the tspc bench
every node that drives a gate sits within 0.05 mV of a rail just before the release
(``hold_level_worst_mv``, ``signoff sim signoff/quillane.toml tspc --corner typical,slow,fast --out
build/runs/tspc``, schematic).
