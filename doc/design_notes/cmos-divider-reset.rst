tspc_divider reset with the clock stopped
=========================================

What failed
-----------

The first tspc_divider took its reset through its first stage's input, nor(feedback, reset), so
the reset was synchronous and needed two rising clk edges while asserted. In the slice the same
reset holds divider_rank3, so clk1 stands at 0 V for the whole reset and the reset never acted.
The 250 MHz phase after release was then whichever state the counter happened to hold.

A power-up run with the clock held low through reset (a hand deck that the tree does not keep,
typical, schematic) left first_z and second_z at 0.62 V and first_q and second_q at 0.57 V. After
the release, out rose after the first rising clk edge. Had the reset worked, it would have risen
after the fourth.

The tspc bench did not show it, because its 1 GHz source ran through reset.

Cause
-----

A synchronous reset assumes a running clock. The slice's reset order stops the clock first.

Fix
---

The reset now acts on the state nodes directly. An inverter makes reset_b, and while reset is
asserted a PMOS on each of first_z and second_z pulls it high, so both stage outputs and out are
low. The first stage's input is now nand(feedback, reset_b), which keeps it high under reset, so
a clock edge during reset agrees with the forced state and nothing fights. Both dynamic nodes
carry the same keeper as tspc_flop.

We chose the state with out low on purpose. clk250 then stands low through reset as well, and
every load flop keeps its clock low, where the keeper covers its only dynamic node. A TSPC flop
whose clock stands high holds first and second dynamically instead.

After release the counter goes through 00, 10, 11, 01, so out rises one divider delay after the
second rising clk1 edge. The tspc bench now holds its CML clock still until 30 ps after reset
falls, and prints ``release_clk1_edges``, the rising clk1 edges from the release up to the first
rising clk250 edge. It reads 2 at every corner (``signoff sim signoff/quillane.toml tspc --corner
typical,slow,fast --out build/runs/tspc``, schematic), and the same hand power-up deck as above
with the new divider holds every node at a rail and gives the same count.

Note that the reset is designed for a clock stopped low, as in the slice. With clk stopped high
the z nodes' clocked pull-downs can fight the reset PMOS.
