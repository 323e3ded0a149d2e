Latch Vce at the slow corner
============================

What failed
-----------

The dividers' latch pairs go below the 0.6 V Vce floor at the slow corner. Each sampling and
holding pair takes its bases from CML nodes that are high at vcc, and pulls its own collector to
vcc minus the swing. While a transistor conducts its Vce is therefore Vbe minus the swing. At
85 C with the wcs models an Nx=1 device at 0.5 to 1.2 mA has a Vbe of only 0.80 to 0.88 V, and the
rppd corner raises the swing to about 0.34 V, so the static figure is about 0.5 V.

Hand runs of the clocks deck with every HBT node written out (schematic, 9 ns at each corner)
gave the figures below. A device counts as conducting when its Vbe is above 0.72 V at slow and
0.85 V at fast.

=========================================  ==============  ==============
Devices and state                          slow            fast
=========================================  ==============  ==============
latch pairs conducting, running            0.45 V          0.60 V
latch pairs conducting, under reset        0.40 V          0.61 V
latch pairs switched off, running          0.29 V          0.45 V
clock pairs, followers and clock buffer    0.72 to 1.25 V  0.76 to 1.23 V
steering npn13G2v, switched off            up to 1.70 V    up to 1.84 V
=========================================  ==============  ==============

A pair that is switched off carries no current, and its emitter floats up toward its highest
base, which gives the lowest figures. Under reset the q latch pairs have no tail at all, so
their emitters float freely (down to -0.16 V Vce at slow), and the collectors of its clock pair
float with them (0.40 V at fast). The steering ``npn13G2v`` stays inside its rating.

Cause
-----

The floor cannot be met by any latch whose cross-coupling is direct while its nodes keep the
interface levels. Shifting the feedback down one Vbe with followers puts the off device at two
Vbe, up to 2.0 V at fast. A latch core at lower swing behind output buffers needs a core swing
under about 0.17 V at slow, and the buffers add one stage of delay and most of the power budget.

Fix
---

None yet. The pairs do not stay within the 0.3 V of forward Vbc that the design review accepted
for CML stacks either. The CI run of 8dd336d, clocks bench (schematic blocks), prints the largest
forward Vbc of a conducting HBT only for the worst device of each block. A latch pair is that
device in rank 1 at typical and slow, where ``xrank1.xlatch_i.xsample_n`` reaches 0.375 and
0.388 V within the first 35 ps of the run, under reset. In ranks 2 and 3 at every corner, and in
rank 1 at fast, the worst device is the steering ``npn13G2v`` (0.383 to 0.510 V), so that run
does not print the latch pairs' figures there. Either a forward Vbc limit for latch pairs is
set in place of the 0.6 V floor, or the CML swing inside the dividers is lowered, which the
interface levels do not allow today.
