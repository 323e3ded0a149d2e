Reverse base-emitter bias on the divider steering devices
==========================================================

What failed
-----------

The dummy ``npn13G2v`` beside the steering device had its base at vss and its emitter on the q
latch tail. Under reset that tail sits one Vbe below the steering base, about 1.5 to 1.7 V, and
at release it rises another 0.1 V for a few picoseconds, because the first inverter's rising
output couples into the level shifter through the gate-drain capacitance of its wide pull-down.
The steering device fared little better. After release its base went all the way to vss, while
its emitter runs near 0.8 V for as long as the divider runs, and when reset was asserted again
from the running state the same coupling kicked its base below vss.

The SG13G2 Process Specification (section 3, Bipolar Parameters) gives BVEBO as 1.0 to 1.8 V
for ``npn13G2v`` and 1.0 to 1.6 V for ``npn13G2``. The kit's model has no base-emitter breakdown,
so no bench showed a failure. The clocks bench now prints ``veb_reverse_max_v``, the largest
emitter-above-base voltage of the 48 HBTs in the three dividers over the whole run, and it
asserts reset a second time from the running state. Run on the old netlists (hand runs of the
clocks deck on the netlists before e692c14, a combination that the tree does not keep,
schematic) it gives:

==============================================  =======  =======  =======
Device and moment                               typical  slow     fast
==============================================  =======  =======  =======
dummy, at the first release                     1.81 V   1.69 V   1.91 V
steering device, reset asserted while running   1.22 V   1.13 V   1.31 V
steering device, running                        0.84 V   0.80 V   0.90 V
==============================================  =======  =======  =======

The dummy is above the least BVEBO at every corner and above the largest one at fast.

Fix
---

Three changes, in every divider:

- The steering base swings between vcc and vdd and is not tied to vss. The level shifter keeps
  its latch, and a new output stage follows it. A 41 fF ``cap_cmim`` from the latch node carries
  the fast fall at release into the base, a transmission gate (``sg13_hv_pmos`` on the latch
  node, ``sg13_hv_nmos`` on its complement) then holds the base at vdd, and a 0.3 um
  ``sg13_hv_pmos`` supplies the base current under reset. With the base at vdd the steering
  device sits at about 0.4 V forward while the divider runs, far too little to carry current.
  Note that the fast fall at release still takes the base down to about 0.45 V at slow for a
  short time before the gate pulls it back to vdd (doc/design_notes/clocking-level-shift-kick.rst).
- A resistor equal to the latch load (250, 430 and 600 ohm) is placed in series with the
  steering emitter. It drops the 0.3 V of the swing under reset, so the q latch tail sits that
  much lower. It also hands the tail back to the clock pair when the steering base is still
  0.15 V higher, which wins back the time that the cap path costs at release.
- The dummy's base is at vdd, exactly the steering base's level while running, so both q
  outputs carry the same device at the same bias.

The final run is ``signoff sim signoff/quillane.toml clocks --corner typical,slow,fast --out
build/runs/clocks`` on the tree of e692c14 (schematic):

=========================  =======  =======  =======
Figure                     typical  slow     fast
=========================  =======  =======  =======
veb_reverse_max_v          0.389 V  0.316 V  0.444 V
=========================  =======  =======  =======

The largest figure is now the dummy's about 1 ns after reset is asserted from the running state.
The rising latch node then lifts the steering base above vcc through the cap, and the tail
follows it. The first release is lower (0.28 V at fast on the dummy, from an earlier form of
the clocks bench that asserted reset only once, which the tree does not keep). Every other figure
of the bench moved by at most 1.3 mV of swing, 0.3 ps and 0.04 mW against the old netlists on the
same bench.

The lifted base also lets go later. After a reset of about 2 ns that follows running, q1 first
fell 157 ps after the release at slow, against 124 ps with the old netlists, and i1 still rose on
time on the expected edge. The level shifter's fix in ``clocking-level-shift-kick.rst`` later
brought this to 138 ps. In a hand run at slow with reset held from 3 ns on, an edit of the
clocks bench that the tree does not keep, the base rose to 2.38 V and came back to within 15 mV of
its level under the first reset about 9 ns after reset was asserted. A reset held longer than
that should therefore release like the first one. That release itself was not simulated.

Release timing
--------------

With the release 40 ps and 20 ps before a rising edge, q1 first fell no more than 3.1 ps from
where it fell with the earlier level shifter at every corner, and i1 first rose within 0.3 ps
(hand runs of the clocks deck on both netlists, 1.4 ns each, schematic). The release was swept
over one 8 GHz period in eight steps 16 ps apart at each corner (hand runs of the clocks deck,
2.4 ns each, schematic), and the chain started cleanly at every step, with each first edge on
time and on a rising 8 GHz edge. Over that sweep the largest reverse base-emitter voltage at the
first release stayed at or under 0.284 V. The tree does not keep the decks of these hand runs.

Attempts that did not work
--------------------------

The first output stage had no cap. A 4 um ``sg13_hv_pmos`` alone pulled the base to vdd, and at
typical the base reached 1.55 V about 150 ps later than before. Rank 1 then started one 8 GHz
period late, and ``reset_state_ok`` read 0 (a hand edit of the netlists that the tree does not
keep). A 12 um device was still about 80 ps late and loaded the latch node.

Without the ``sg13_hv_nmos`` half of the gate, the base stayed between 0.7 and 0.85 V for the
rest of a 9 ns run at typical after its dip below vdd (a hand edit of the netlists that the tree
does not keep). The pmos has its source at vdd and its well at vcc, so body effect leaves it barely
on there.

The dummy's base was first tied to its own emitter, as the simplest choice (0 V in every state).
Its collector-base capacitance then goes to the moving tail node instead of a quiet one. At
typical q3_p swung 2.4 mV less than q3_n, and the duty cycle of q2 moved by 0.2 % (a hand edit
of the netlists that the tree does not keep). The base at vdd removes that difference.
