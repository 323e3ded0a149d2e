Bias lines at power-up
======================

What failed
-----------

The whole lane has no DC operating point in ngspice, so its deck starts from a power-up: vcc,
vdd, iref and the bench clock's common mode ramp from 0 V over 1 ns with reset held and the
clock still. With the first bias_generator, bias_tail rose by only 12 mV/ns and was at 0.46 V
24 ns after power-up, and bias_cmos reached 1% of its level only after about 24 ns
(``build/powerup/base``, typical, schematic). The slice would have needed about 0.1 us to
bias up, which is too slow for silicon that must start within a few nanoseconds and far too
slow for a lane run at about 10 CPU seconds a nanosecond.

Cause
-----

bias_tail carries about 15 pF of tail gates (the slope above gives 8 pF below threshold, and
the gates take their full Cox once the line passes it), charged by one 100 uA mirror branch
into one diode unit. Near its level the line settles with C/gm = 15 pF / 0.47 mS = 32 ns
(gm/ID 4.7 from the l=1u table). A plain start-up aid does not help the last few percent: a
sense device against a fixed pull-up only trips where the square law puts it, 4 to 10% low,
and the rest still takes tens of nanoseconds. A follower driven straight from a comparator
overshot by 4% at the fast corner and was too weak at slow (``aid3``).

Fix
---

- bias_tail is held by four diode units fed with 400 uA, and bias_cmos by two units with
  200 uA. That cuts the time constant near the level by four and two, and the line's
  impedance against kickback with it.
- A start-up aid on bias_tail compares the line with iref, which is the same diode at the same
  current and settles within 3 ns because it carries only a few gates. The comparator's mirror
  output feeds a diode-connected clamp whose source is the line, and a follower twenty times
  the clamp's size copies its current into the line. The aid is therefore a current of a few
  mA while the line is far below, falling in proportion as it nears iref, and nothing at DC.
- A simpler aid on bias_cmos lets a sense unit at 100 uA pull down a 60 uA load once the line
  is within a few percent of its level. The follower runs from vdd, so it can never lift the
  line past vdd less a threshold. A wide hv cascode protects the lv sense device from vcc. The
  first cut had a narrow cascode, which starved the sense current at slow and left the aid on,
  holding bias_cmos at 0.72 V instead of about 0.61 V (``aid2_slow``).

The generator draws 0.93 mA from vcc at typical (2.3 mW), against its 2.5 mW budget. At DC the
aids are off and bias_tail sits 2.9, -0.3 and 5.5 mV from iref at typical, slow and fast
(``build/powerup/op``, operating point of the generator alone, schematic).

Power-up decks of the whole lane with the clock still (``build/powerup/aid7_*``, schematic,
runs outside the tree, read every nanosecond) put both lines within 1% of their level at
about 12.5 ns at typical, 12 ns at fast and 17 ns at slow, bias_cmos being the later one at
typical. The lane bench measures the same figure on every run as ``bias_settle_ns``: 12.57,
15.22 and 11.67 ns at typical, slow and fast (``build/lane/typical``, ``slow`` and ``fast``,
schematic). The clock starts 20 ns after power-up. That is still longer than the few
nanoseconds we aim at, so the target stays on the pending list.
