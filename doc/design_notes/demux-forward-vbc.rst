Forward base-collector bias in the dividers and the demux tree
==============================================================

What failed
-----------

``doc/levels.rst`` allows a conducting pair of a CML latch 0.3 V of forward Vbc. The clocks and
demux benches now print the largest forward Vbc of a conducting HBT (``vbc_forward_max_v``), and
both exceed it at every corner. All figures are from the schematic, one run a corner with
``signoff sim signoff/quillane.toml BENCH --corner C --out build/runs/BENCH_C``. The demux bench
holds the extracted slicer bank and is read from the clock start at 18 ns.

=====================  =======  =======  =======  ==========================================
Demux bench            typical  slow     fast     worst device at slow
=====================  =======  =======  =======  ==========================================
demux_rank1            0.329 V  0.351 V  0.307 V  track pair of the a path's first latch
demux_rank2            0.326 V  0.349 V  0.300 V  hold pair
demux_rank3            0.335 V  0.356 V  0.312 V  track pair of the b path's slave
divider_rank1          0.353 V  0.353 V  0.350 V  i latch hold pair (sampling pair at fast)
divider_rank2          0.341 V  0.353 V  0.324 V  i latch hold pair
divider_rank3          0.323 V  0.338 V  0.305 V  i latch hold pair
error_decimator        0.345 V  0.367 V  0.325 V  4 GHz slave's track pair
=====================  =======  =======  =======  ==========================================

The clocks bench gives 0.510, 0.408 and 0.506 V at typical, slow and fast over its whole run.
Each comes from the steering npn13G2v of rank 2 or rank 3 in the reset that follows the running
state. Read from the same runs' ``clocks_vbc.raw`` in parts, with the 10 % rule applied within
each part, the figures are:

=============================================  ==============  ==============  ==============
Clocks bench, part of the run                  typical         slow            fast
=============================================  ==============  ==============  ==============
divider latch pairs, running (1.1 to 9.5 ns)   0.317 V         0.334 V         0.299 V
steering devices, first reset                  0.298 V         0.282 V         0.290 V
steering devices, reset from running           0.510 V         0.408 V         0.506 V
clock buffer, whole run                        0.200 V         0.205 V         0.208 V
=============================================  ==============  ==============  ==============

Cause
-----

The latch pairs are in the position described in ``clocking-latch-vce.rst``. A conducting
track or hold transistor has its base on a node that is high at vcc and its collector on the
low output, so its Vbc is the swing, and the rppd corner raises the swing to about 0.34 V at
slow. The edges add a few tens of millivolts. In the demux bench the dividers also drive the
tree's real loads, which puts divider_rank1 at 0.35 V at every corner.

The steering device carries the q latch's tail into ``q_n`` under reset, so its collector sits
one swing below vcc. When reset comes while the divider runs, the rising latch node lifts the
steering base above vcc through the level shifter's cap_cmim (``doc/clocking.rst``), and its
base-collector junction is then about 0.5 V forward for the rest of the reset.

Fix
---

None yet. For the latch pairs the swing is fixed by the CML levels between blocks, as in
``clocking-latch-vce.rst``. The steering device would need its base held at vcc under reset,
or its collector moved off ``q_n``, and either changes the reset timing that
``clocking-reset-release.rst`` records.
