Clock load on the CMOS clock nets
=================================

What failed
-----------

Each CMOS clock net carries 68 tspc_flop clock pins, about 300 um of wire and rx_logic's clock
input. The tspc bench took a clock pin as 4.9 fF and put about 0.42 pF on each net, while the
lane bench took 6.7 fF and about 0.53 pF. The two benches also disagreed on the logic's clock
input (17 fF and 10 fF). clock_driver had been sized for 0.45 pF, so the block bench that
judges the capture margin ran with a lighter clock net than the slice has.

Cause
-----

Both figures were typed in, in two places, and measured in two ways. The 4.9 fF was the charge
drawn on a rising clock edge at typical, which is close to the mean over edges. The largest
charge per edge is about 20 % higher, because the Miller charge of the clock devices depends on
the data held in the flop and on the edge direction.

Fix
---

The clock load now sits in one bench part, ``benches/parts/clock_load.spice``, as
``clock_pin_cap``, ``clock_wire_cap`` and ``logic_clock_cap``. The tspc bench includes it and
adds the pins that are not present as instances from it.

The tspc bench also measures the pin. A 0 V source in front of the lone flop's clock, the demux's
clk1 and clk250 ports and the divider's clock carries each pin's current, and
``tools/cmos/clock_checks.py`` integrates it edge by edge. ``clock_pin_ff`` is the largest
charge per edge over vdd of one tspc_flop clock pin, over both edges and both nets, and
``clock_pin_spare_ff`` is clock_pin_cap less that figure. A project row holds the spare at or
above zero, so the part can't go stale when the flop changes.

We kept clock_pin_cap at 6.7 fF, 0.36 fF above the largest pin measured, at fast. With the
logic's input taken as an sg13g2_buf_16 A pin (18.4 fF, the largest of the three stdcell
Liberty files) each net now carries about 0.55 pF.

With that load and the old clock_driver, the slow corner's clk1 edges grew from 82 and 80 ps to
97 and 94 ps and the capture margin fell from 0.339 to 0.331. The first figures are from
``signoff sim signoff/quillane.toml tspc --corner slow --out build/runs/tspc_slow`` on the tree of
1b59d56, with the old load. The second are from the same command on a working state of the netlists
with the keeper and the new divider already in, which the tree does not keep. Both are slow and
schematic. Our first resize scaled every stage after the first by about 1.3. Its edges were back at
83 ps, but the larger second stage slowed the first, the clock path grew by 8 ps, and the slow
margin fell to 0.323 (the tspc bench at slow on that resize, a hand edit of clock_driver that the
tree does not keep, schematic).

The final clock_driver widens the first stage too and keeps a fan-out near three throughout. In
a hand deck with the converter, the driver and 0.56 pF, run with the old and with the new
driver (schematic, a deck that the tree does not keep), it gives the figures below.

=======  ========================  ========================  ====================
Corner   Delay, old / new driver   Edges, old / new driver   Power, old / new
=======  ========================  ========================  ====================
typical  380 / 381 ps              73 / 57 ps                1.32 / 1.53 mW
slow     479 / 478 ps              100 / 77 ps               1.17 / 1.35 mW
fast     312 / 315 ps              53 / 42 ps                1.48 / 1.72 mW
=======  ========================  ========================  ====================

Delay is from the CML zero crossing to the driver's output at vdd/2, on a rising edge, and the
edge is the rising 10 to 90 % time. The tspc bench with the full load gives a slow capture
margin of 0.330 and clk1 edges of 76 and 72 ps (``signoff sim signoff/quillane.toml tspc --corner
typical,slow,fast --out build/runs/tspc``, slow, schematic). The driver now draws 1.51 mW at 1 GHz
at typical, above its 1 mW budget. About 0.8 mW of that charges the 0.55 pF net itself, so no
driver of this net meets that budget.
