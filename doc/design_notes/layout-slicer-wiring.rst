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

After attempt 3 we measured where each sampler takes its bit. A hand deck made from the bench's
slow run sends alternating bits at the bench's level whose crossings drift 0.15 ps later every
bit, so that each sampler's leading crossing walks through its sampling instant, and reads the
input crossing at the pins against the clock edge at the latches where the decision flips
(slow, one run for each polarity, hand decks that the tree does not keep). The results:

==========================================  ===============  ===============
Figure, slow                                Schematic        Extracted
==========================================  ===============  ===============
input crossing before the even master's     9.1, 10.0 ps     17.9, 20.3 ps
clock edge at the flip, by polarity
the same for the odd master                 9.6, 11.0 ps     18.6, 22.0 ps
clock pins to latches, ck_p - ck_n          7.5 ps           11.6 ps
input pins to d_p - d_n                     9.5 ps           16.4 ps
clock high at the latches, of 62.5 ps       62.3 ps          62.35 ps
==========================================  ===============  ===============

The extracted samplers therefore take their bit 5 to 7 ps earlier than the schematic's against
the clock at the pins, and 7 of the 9 to 11 ps they lose is the data preamplifier, whose 177 ohm
loads drive 50 and 55 fF of wiring on d_p and d_n. The even and odd samplers differ by only 0.5
to 1.7 ps, in the schematic as in the extraction, and the odd one is the earlier, so there is no
even/odd skew behind the errors. They fall on the even sampler because the bench's pattern
(seed 2718) gives all eight of its latest leading crossings, +0.26 to +0.35 UI, to even bits.

Hand runs of the slow bench on edited extracted netlists, which the tree does not keep, agree.
With the wiring capacitors on d_p and d_n removed the block made no error, with 60 % of them
one, and with 60 % on d, the masters' outputs and the tails also one. A clock 4 ps later left
two errors and 8 ps later also two, one of them now on an early trailing crossing. The last
error to go in every case was bit 100, a 0.42 UI zero after a lone one, which d did not swing
far enough in time.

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
4. As 3, the odd master drawn as the even           not run          3, not run
   master's mirror image about the clock spine,
   d_p and d_n on the lowest lines of each channel
   with 1.2 um to their neighbours (d 43.9 and
   45.5 fF)
5. As 4, with the preamplifier at 1.5 mA into       not run          1, not run
   130 ohm in the extracted netlist
6. As 5, at 1.8 mA into 108 ohm                     not run          0, not run
7. The 1.8 mA preamplifier drawn (loads and         not run          1, not run
   common-mode resistor in parallel parts, tail on
   10 um fingers), d 47.4 and 48.1 fF
8. As 7 at 2 mA into 99 ohm, the bench's level      0                0, 0
   and pin lag taken again, bias_tail's trunk off
   the spine (d 48.3 and 49.2 fF)
==================================================  ===============  ======================

Attempts 1 to 3 are runs of the slicer_bank bench on working states of the layout and the bench
that the tree does not keep (extracted netlists, the clock placed from the schematic's clock
delay and aperture, about 47.7 mV at the pins). Attempt 3 is kept. It adds about 0.9 mA from vcc,
or 0.14 pJ/bit.

At slow the three errors are again even bits. The input had crossed 12 ps before the clock
edge at the pins, and the even sampler still gave the bit before. The odd sampler made no
error in any of these runs. A clock placed 5 ps later left one even error, and 10 ps later
three even and one odd, so no single clock phase clears the even sampler at slow. Faster
masters (1.4 mA into 138 ohm), with and without a faster preamplifier, left two and three
errors (hand runs on edited extracted netlists that the tree does not keep). The even and odd
masters are drawn alike but not as mirror images, and the even master's output couples 4.3 fF into
d_n against 2.3 fF into d_p. That asymmetry is the next thing to take out of the layout, along with
the wiring on the tail nodes (31 fF).

With the bench's level raised so that the drawn block's pins see 50.0 mV by 0.300 UI, and the
clock placed from the drawn block's own clock delay and aperture (``make phase``), attempt 3
makes 1, 3 and 0 errors at typical, slow and fast, all on the even sampler (``signoff sim
signoff/slicer_bank.toml bank --corner typical,slow,fast --out build/runs/slicer_bank`` on the
tree of d22c7a5).

Attempts 4 to 7 ran at slow only, as hand runs of the bench's slow deck on extracted netlists
that the tree does not keep (also one error with the level taken again). Attempt 8 is signoff's
run of the configuration (``signoff run signoff/slicer_bank.toml``) with the bench's clock still
placed from attempt 3, a state of the bench that the tree does not keep.

Fix
---

The layout alone could not take enough off d_p and d_n. Attempt 4 draws the odd master as the
even master's mirror image, with its p and n sides swapped so that d_p and d_n still reach both
masters over alike lengths, and puts d_p and d_n on the lowest lines of each channel. That took
d from 49.9 and 54.9 fF to 43.9 and 45.5 fF and the masters' outputs' coupling into d from 4.3
and 2.3 fF to about 2 fF each, but left the three errors at slow. The rest of the wiring on d is
the tracks that span both masters in two rows, which the track-per-net scheme cannot shorten.

So the data preamplifier now runs at 2 mA into 99 ohm (was 1.1 mA into 177 ohm), the same
99 mV swing and a gain of 3.8, which cuts its output time constant by 44 %. Its loads are two
parallel parts, its common-mode resistor three and its tail two cells of 10 um fingers, so that
every rppd head, stub and via stays within its electromigration limit and the tail fits under
the input rows. The drawn d_p and d_n rose to 48.3 and 49.2 fF, from the load parts. The
preamplifier's input pair runs at 167 uA a device, which loads the pins a little more, so the
bench's level and pin lag were taken again from the typical run of the drawn block
(``tools/slicer/write_bank_bench.py``). With the drifting deck at slow, the extracted even
master now needs the input 12.5 and 13.9 ps before its clock edge and the odd master 13.5 and
16.0 ps, d crosses 10.6 ps after the pins, and both take their bit within about 1 ps of where
the schematic's samplers took it before the change (the drifting hand deck, which the tree does
not keep). The change adds 0.9 mA from vcc, or 0.14 pJ/bit, and makes the block 196.8 by 352.5 um,
69,192 um2 against 63,002.

Attempt 8 makes no error in 132 bits at typical, slow or fast, and the error sampler none in
66, with 50.0, 49.8 and 50.4 mV by 0.300 UI at the pins. That run still placed the clock from
the 8.00 ps delay and -1.03 ps aperture of ``make phase`` on attempt 3. ``make phase`` on
attempt 8 (``build/phase``) gives 8.00 ps and 2.09 ps at typical and moves the lane's clock
phase from 12.5 ps to 10.0 ps, with a least model margin of 0.2741 UI. With the bench's clock
placed from those figures, 3.1 ps earlier, attempt 8 again makes no error in 132 bits at any
corner, and the error sampler none in 66 (``signoff run signoff/slicer_bank.toml``, bench
``bank`` at each corner, extracted). The stretch row's deck had its level trimmed on the schematic's pins
and gave 42.1 to 43.4 mV by 0.296 to 0.299 UI at the drawn block's, with 2, 2 and 1 errors at
typical, slow and fast. Trimmed again on the drawn block, it gives 50.6 mV by 0.301 UI and still
2 errors at typical (``signoff sim signoff/slicer_bank.toml pulses --corner typical``,
extracted).
