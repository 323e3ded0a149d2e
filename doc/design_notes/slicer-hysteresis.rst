Slicer: hysteresis from the slave's kickback
============================================

What failed
-----------

The first offset runs ramped the input up only and read a systematic offset of 2.2 mV (even)
and 2.7 mV (odd) at typical with no mismatch. Once the bench ramped up and back down, the two
trip points sat about 5 mV apart around zero, so the figure was hysteresis and not offset.

Cause
-----

Two effects add up. The larger one is electrical. When the master goes into hold, the slave
opens with its outputs still at the last decision, and its outputs then swing towards the new
one. The Cbc of the slave's track pair couples that swing back onto the master's outputs, which
are only a few millivolts apart at that moment. The kick favours the previous decision and was
worth about 3.6 mV at the input (offset bench, typical, schematic, HBT self-heating switched
off by hand). The rest is thermal. The kit's npn13G2 carries a self-heating network, and a hold
device that has conducted for many cycles is a few kelvin warmer than its partner.

Fix
---

Every latch that follows another now has a neutralizing junction on each input: an npn13G2 with
its emitter tied to its base, collector on the output of its own side, so that its Cbc cancels
that of the track transistor on the opposite side. The master loads went down from 375 to
250 ohm, which shortens the time constant that the track phase has to work against. The
electrical part is gone (even hysteresis 1.4 mV after the fix, typical, schematic), and the
thermal part is left.

The offset bench ramps up and back down and reports, for each data sampler, the mean of the
two trip points as its offset and their difference as its hysteresis (``offset_even_mv`` and
``hysteresis_even_mv``, and the same for odd), so that neither effect can pass for the other.

The neutralizing junctions are now cap_cmim of 1.14 by 1.145 um between the same nodes, because
the kit's model of an npn13G2 with its emitter on its base needs gmin stepping in every operating
point. On the drawn block the mean hysteresis over 16 mismatch samples at typical went from 2.81
to 2.46 mV for the even sampler and from 2.97 to 2.88 mV for the odd one
(``slicer-neutralization-convergence.rst``).
