Demux bench operating point
===========================

What failed
-----------

The first demux bench (tree, clock_buffer, bias_generator and a cml_to_cmos with its own
load on every stream) never reached an operating point. Dynamic gmin stepping, true gmin
stepping and source stepping all failed, the transient operating point stopped with
"timestep too small", and each attempt cost four to eight minutes of CPU. The log also
showed the HBT self-heating limiter receiving NaN.

Cause
-----

At the operating point the clock is static, so every latch of the fourteen demux cells sits in
hold with zero differential input, and the seventy latches of the tree form chains of balanced
high-gain loops. Newton steps from the default start walk off into regions where the HBT
thermal node returns NaN, and the stepping methods never recover. Pieces converge on their own:
the clock buffer with the dividers in 0.4 s and one demux cell with a bench clock in under a
second. The error decimator alone with static clocks fails in the same way, and converges with
the aids below, as does the tree with the bias generator (14 s). A single cml_to_cmos with a
clock_driver also converges alone, but adding even one converter to the tree brought the
failure back, and the cause is not known yet.

Fix
---

The bench sets ``.option rshunt=1e9`` (at most 2.5 nA per node at vcc) and
``.nodeset v(bias_tail)=1.05 v(iref)=1.05``. The streams, e and c1 are loaded with 100 um of
wire plus 19 fF per side, the input divider that cml_to_cmos presents (two cap_cmim in
series), instead of the converters themselves. The TSPC sampling instant is then taken from
c1 with the clock path and converter delays stated in ``doc/stream_map.rst``.

The converters are back on the streams, because the bench now starts from a power-up
transient and needs no operating point (``demux-power-up.rst``). The tree with its converters
still has no DC operating point. The bench keeps ``rshunt`` and no longer sets the nodeset.
