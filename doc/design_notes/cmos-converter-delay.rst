cml_to_cmos: delay above the 60 ps target
=========================================

The converter's delay target was about 60 ps. Every version so far takes 94 to 214 ps (tspc
bench, schematic), and the target is not met.

What was tried
--------------

All versions share the compensated rhigh and cap_cmim divider, which takes the CML input down
to about 0.9 V with no measurable delay (under 2 ps from the CML zero crossing to the gate
crossing, converter deck run by hand at typical). The delay is all in the CMOS stages.

#. A five-transistor amplifier (nmos pair, pmos mirror, 200 uA) with a divider ratio of 0.36 and
   two inverters gave 170 to 220 ps at typical. The pair saw only about 200 mVppd, so it did not
   steer its whole tail, and the first inverter's threshold sat near the top of the amplified
   node's swing.
#. A ratio of 0.45 lifted the pair's gates to 1.05 V at typical. The pair then ran out of
   drain headroom under the pmos mirror, its output swung only 0.39 to 0.70 V, and the slow
   corner stopped toggling.
#. A push-pull version with a second mirror and an nmos sink was no faster (210 to 290 ps), and
   with its mirror legs it draws twice the 200 uA tail, about 0.48 mW before the inverters.
#. A 300 uA tail, a 0.40 ratio, an 8 um pair and a single output inverter gave the present
   figures.

Cause
-----

A fan-out-of-four inverter in sg13_lv takes about 63 ps at typical (hand run, pre-layout
models). In the versions measured, the amplified node slewed at about 6 V/ns, because the pair
steers only part of its tail into some 25 fF, and the inverter that follows adds roughly one
more FO4. So about 60 ps is close to one
inverter delay and is out of reach within 0.5 mW with this topology.

Consequence
-----------

The data and clock converters are the same cell, so their delays cancel in the demux timing.
The TSPC bench has no errors at all three corners with the present delays. A faster converter
would need more current, which the 0.5 mW budget does not allow, or a different topology.
