Slow reset release in the divider level shifter
===============================================

What failed
-----------

The first level shifter (a cross-coupled ``sg13_hv_pmos`` pair with ``sg13_hv_nmos`` pull-downs)
drove the steering device through an extra inverter taken from its slow node, the one that rises
through a 0.3 um pull-up. The steering base fell through vcc/2 400 to 660 ps after reset crossed
vdd/2 at typical, depending on the load on that node. A release that late, and
that spread over the corners, lands anywhere in the 8 GHz period. The first i edge then comes on
a clock edge that depends on the corner, and a release just before a rising edge can give a late
first edge.

Fix
---

The steering base now hangs on the node that is pulled down by the wide ``sg13_hv_nmos`` at
release, and the first inverter on vdd was made stronger (8 um and 4 um). With a 40 ps reset
edge the steering device lets go 50, 67 and 95 ps after reset crosses vdd/2 at the fast, typical
and slow corners (hand run of the level shifter with a competing clock transistor, schematic).

A divider can only start cleanly when the release falls between a rising input edge and about
35 ps before the next one, so the bench places reset 30 ps before a rising clock edge. Rank 1
then starts on the second rising clock edge after reset at all three corners, and
``reset_state_ok`` checks that.

Later change
------------

The steering base no longer goes to vss, since that put up to 1.9 V of reverse bias on the
emitter-base junctions. ``clocking-steering-reverse-veb.rst`` gives the present design.
