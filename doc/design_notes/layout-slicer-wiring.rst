Layout: the slicer bank's drawn wiring and a 0.3 UI eye
=======================================================

What failed
-----------

With the first drawn slicer bank, the slicer_bank bench (PRBS7 at 16 Gb/s in a 50 mV by
0.3 UI eye at the input pins, loaded by demux_rank1 and the error decimator) made 9 to 16
errors at every corner, where the schematic made none. The errors were even bits whose leading
crossing came late in the eye, decided as the bit before, and the even sampler's clock to
output grew from 20 to 41 ps.

Cause
-----

The schematic carried wire estimates of 5 to 16 fF. The drawn block has several times more,
because every net climbs to a track in a channel and runs along it. The master latches and the
data preamplifier drive that wiring from 250 ohm loads, so a master still held most of its
last decision when a late crossing reached it, and the hold phase kept the old bit.

Attempts
--------

==================================================  ===============  ======================
Attempt                                             Errors, typical  Slow, fast
==================================================  ===============  ======================
1. First floorplan, 339 x 179 um, seven latches     16               13, 9
   in one strip (ck 63 fF, d 75 fF, me and mo
   44 to 50 fF)
2. Two bands of latches about the clock lines,      8                not run
   196 x 322 um (ck 44 fF, d 50 to 55 fF, me and
   mo 27 to 28 fF)
3. As 2, with the data preamplifier and both        0                3, 0
   masters at 1.1 mA into 177 ohm (was 800 uA into
   250 ohm), the same swing
==================================================  ===============  ======================

Runs: attempt 1 in ``build/bench/ext1_typical``, ``ext1_slow`` and ``ext2_fast``, attempt 2
in ``build/design/bank_v2_typ``, attempt 3 in ``build/design/bank_v3_*`` (extracted netlists, the
clock placed from the schematic's clock delay and aperture, about 47.7 mV at the pins).
Attempt 3 is kept. It adds about 0.9 mA from vcc, or 0.14 pJ/bit.

At slow the three errors are again even bits. The input had crossed 12 ps before the clock
edge at the pins, and the even sampler still gave the bit before. The odd sampler made no
error in any of these runs. A clock placed 5 ps later left one even error, and 10 ps later
three even and one odd, so no single clock phase clears the even sampler at slow. Faster
masters (1.4 mA into 138 ohm), with and without a faster preamplifier, left two and three
errors (``build/design/ex2``, ``ex3``, ``ex4``, hand runs on edited extracted netlists). The
even and odd masters are drawn alike but not as mirror images, and the even master's output
couples 4.3 fF into d_n against 2.3 fF into d_p. That asymmetry is the next thing to take
out of the layout, along with the wiring on the tail nodes (31 fF).

With the bench's level raised so that the drawn block's pins see 50.0 mV by 0.300 UI, and the
clock placed from the drawn block's own clock delay and aperture (``make phase``), attempt 3
makes 1, 3 and 0 errors at typical, slow and fast, all on the even sampler
(``build/design/bank_v4_*``). The slicer_prbs row stays open on signoff/pending.
