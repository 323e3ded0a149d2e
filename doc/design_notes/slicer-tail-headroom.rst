Slicer bank: latch tails below the bias unit's compliance at slow
=================================================================

What failed
-----------

A ``bias_tail`` unit needs 0.4 V of Vds to carry its 100 uA (``doc/levels.rst``). In the drawn
slicer bank at the slow corner every latch tail sits below that at the clock crossings. The bank
bench prints the least tail Vds over the compared bits (``tail_vds_min_v``), and its waveforms
give the other tails. These are runs of ``signoff sim signoff/slicer_bank.toml bank`` on the
extracted netlist with the neutralizing devices drawn as cap_cmim (run folders
``build/runs/slicer_bank_typical``, ``slicer_bank_slow`` and ``slicer_bank_fast``, and
``slicer_bank_slow_cold`` for the slow corner at -25 C with ``--at temp=-25``):

==========================================  =======  =======  =======  ===============
Tails, least Vds over the compared bits     typical  slow     fast     slow at -25 C
==========================================  =======  =======  =======  ===============
data masters (1.1 mA)                       0.444 V  0.367 V  0.534 V  0.211 V
even and error slaves, odd retime (800 uA)  0.460 V  0.385 V  0.547 V  0.224 V
odd slave and error master (600 uA)         0.472 V  0.398 V  0.557 V  0.234 V
data and error preamplifiers                1.17 V   1.09 V   1.26 V   0.99 V
==========================================  =======  =======  =======  ===============

The samplers made no error in these runs, and the current that the tails lose below 0.4 V was
not measured.

Cause
-----

The tail of a latch sits one clock-pair Vbe below the higher of ``ck_p`` and ``ck_n``, so it is
lowest at the clock crossings. The clock level shift puts the ck lines high at vcc less the
follower's Vbe and the 0.3 V across the 1 kohm rppd, which is 1.23 V at slow, and they cross
at 1.18 V. The data masters' clock pairs at 1.1 mA take 0.81 V of Vbe there, which leaves
0.37 V. At -25 C the follower's Vbe and the clock pair's each grow by about 0.08 V, so the ck
lines reach only 1.16 V and the tails lose 0.16 V.

The shift was added so that the clock pairs' base-collector junctions are not 0.5 V forward
under the track pairs (``doc/slicer.rst``). A smaller shift therefore gives the tails headroom
only by giving the clock pairs forward bias.

Fix
---

None yet. The bank bench prints ``tail_vds_min_v`` at every corner so that a change of the
clock level shift, such as the one that ``slicer-clock-follower-slew.rst`` needs, shows its
effect on the tails.
