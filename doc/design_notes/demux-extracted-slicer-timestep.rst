Demux bench: a time step lost at slow with the extracted slicer bank
====================================================================

What failed
-----------

With the drawn slicer bank's extraction in every bench, the demux bench at the slow corner
stopped at 17.185 ns with "Timestep too small", naming the clock transistor ``xqclock_n`` of
``xtree.xdecimator.xlatch1_slave`` (the error decimator's first slave latch). Its figures were
missing, so the demux rows, the rank margins and the capture margin failed to run at slow, and
``make check`` failed (clean-clone CI run of d22c7a5, ``build/signoff/quillane/spec/demux/slow``).
The same bench passed at slow with the schematic slicer bank in the CI run of 1b7488b, and at
typical and fast with the extracted one (0 errors in 160 bits, rank 1 margin 0.373 and 0.384).

What was tried
--------------

The slow deck was run again by hand without ``.option klu`` (``build/design/demux_slow``). It
stopped at the same instant on the same device, so the sparse solver is not the cause. A third
run saved every node from 16.6 ns and stopped at 17.184 ns, just short of the failure
(``build/design/demux_diag``). The named latch was quiet up to there: its tail at 0.910 V,
hold at 1.864 V, track at 1.632 V, its loads 20 to 320 mV below vcc, and no thermal node above
0.43 K. In the last 20 ps the clock buffer and divider_rank1 were switching, as they do every
clock edge, so the named device may only be where Newton gave up.

Cause
-----

Not found yet. The error decimator takes the slicer bank's error outputs, whose drive and
timing changed with the extraction and with the faster data preamplifier and masters. The next
step is to save the decimator's latch nodes and the error outputs around 17 ns at slow and see
which junction runs away.
