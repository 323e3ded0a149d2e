Bias lines at power-up
======================

What failed
-----------

The whole lane has no DC operating point in ngspice, so its deck starts from a power-up: vcc,
vdd, iref and the bench clock's common mode ramp from 0 V over 1 ns with reset held and the
clock still. With the first bias_generator, bias_tail rose by only 12 mV/ns and was at 0.46 V
24 ns after power-up, and bias_cmos reached 1% of its level only after about 24 ns (a power-up run
of the whole lane with the first generator, which the tree does not keep, typical, schematic). The
slice would have needed about 0.1 us to bias up, which is too slow for silicon that must start
within a few nanoseconds and far too slow for a lane run at about 10 CPU seconds a nanosecond.

Cause
-----

bias_tail carries about 15 pF of tail gates (the slope above gives 8 pF below threshold, and
the gates take their full Cox once the line passes it), charged by one 100 uA mirror branch
into one diode unit. Near its level the line settles with C/gm = 15 pF / 0.47 mS = 32 ns
(gm/ID 4.7 from the l=1u table). A plain start-up aid does not help the last few percent: a
sense device against a fixed pull-up only trips where the square law puts it, 4 to 10% low,
and the rest still takes tens of nanoseconds. A follower driven straight from a comparator
overshot by 4% at the fast corner and was too weak at slow (a hand edit of the generator that
the tree does not keep).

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
  holding bias_cmos at 0.72 V instead of about 0.61 V (a hand edit of the generator that the
  tree does not keep, slow).

The generator draws 0.93 mA from vcc at typical (2.3 mW), against its 2.5 mW budget. At DC the
aids are off and bias_tail sits 2.9, -0.3 and 5.5 mV from iref at typical, slow and fast
(operating point of the generator alone in a hand deck that the tree does not keep, schematic).

Power-up decks of the whole lane with the clock still (schematic, hand decks that the tree
does not keep, read every nanosecond) put both lines within 1% of their level at about 12.5 ns at
typical, 12 ns at fast and 17 ns at slow, bias_cmos being the later one at typical. The lane bench
measures the same figure on every run as ``bias_settle_ns``: 12.57, 15.22 and 11.67 ns at typical,
slow and fast (``signoff sim signoff/quillane.toml lane --corner typical,slow,fast --out
build/runs/lane`` on the tree of 1c2909a, schematic). The clock starts 20 ns after power-up. That
is still longer than the few nanoseconds we aim at, so the target stays on the pending list.

Start-up within a few nanoseconds: not reached
----------------------------------------------

We tried to bring bias_tail, bias_cmos and the slicer bank's DAC gate line (``dac_gate``,
``slicer-threshold-power-up.rst``) within 1 % of their level about 5 ns after power-up at every
corner, with every aid off at DC, no overshoot beyond 1 % and the generator inside its 2.5 mW. No
version met that, so bias_generator and the DAC stay as described above.

The runs use a reduced power-up deck, written by a script that the tree does not keep: rx_analog
alone with the lane's ramps (vcc, vdd, iref and the clock's common mode from 0 V over 1 ns), the
clock still, reset held, the lane's codes, and the pads behind the charged coupling, on the
schematic. A settling time is the lane's measure, the last time the 1 ns trailing mean lies more
than 1 % from the line's level, taken from a 40 ns run of the present circuit at the same corner.
On the present circuit the deck gives the lane's ``bias_settle_ns`` within 0.05 ns:

=======  =========  =========  =========  ========
Corner   bias_tail  bias_cmos  dac_gate   iref
=======  =========  =========  =========  ========
typical  9.8 ns     12.6 ns    23.6 ns    3.7 ns
slow     14.8 ns    15.2 ns    28.3 ns    4.0 ns
fast     8.3 ns     11.7 ns    20.4 ns    3.5 ns
=======  =========  =========  =========  ========

(The reduced deck on the present circuit at each corner, schematic.) The reference itself needs 3.5
to 4 ns, so each line has to follow it within about a nanosecond.

Each row below is one run of 20 ns of the reduced deck on a hand edit of the circuit that the
tree does not keep, schematic. The names in the first column only label the runs. Times are in
nanoseconds from power-up, and an overshoot is given where the line passed its level by more than
1 %. A line that was not within 1 % at 20 ns reads ">20".

==========  =======  ==================================  ===========  ===========  ============
Run         Corner   Change                              bias_tail    bias_cmos    dac_gate
==========  =======  ==================================  ===========  ===========  ============
v1_typical  typical  pull-downs on mirror_pmos and       9.5          8.4, +7.1%   17.4, +12.6%
                     dac_pmos, trip aids without a
                     clamp on bias_cmos and dac_gate
v1_slow     slow     as v1_typical                       14.4         11.3         18.0, +6.1%
v2_typical  typical  clamped aids on bias_cmos and       >20, +3.7%   9.6          >20, +3.7%
                     dac_gate, clamped pull-downs,
                     bias_tail follower 40 clamps
v2_slow     slow     as v2_typical                       15.8, +1.4%  11.6         19.7, +1.2%
v3_typical  typical  v2 with body-tied pull-downs that   17.5, +2.3%  11.2, +5.8%  >20, +3.2%
                     stop at 95 %, follower 30 clamps
v3_slow     slow     as v3_typical                       10.4         10.3, +3.2%  >20, +1.6%
v4_typical  typical  pull-downs stop at 93 % with 10     9.4          7.8, +1.6%   >20, +2.0%
                     clamps, follower back to 20
v4_slow     slow     as v4_typical                       14.1         7.4          >20
v4_fast     fast     as v4_typical                       7.9          7.9, +2.0%   >20, +2.8%
v5_typical  typical  v4 with the comparator's tail       9.0          7.6, +1.5%   >20, +2.2%
                     raised by 2/3 of the clamp current
v6_typical  typical  v5 with a pair three times wider    9.0          6.7          >20, +2.2%
                     and 14 clamps
v7_typical  typical  v6 with the DAC aid's load raised   9.0          6.7          18.6, +7.3%
                     by 4/5 of its clamp current
v8_typical  typical  v4 with the bias_tail comparator    16.4, +2.5%  9.9, +1.4%   >20, +3.0%
                     doubled to 400 uA (over budget)
==========  =======  ==================================  ===========  ===========  ============

What limits each line:

- The PMOS gate lines (``mirror_pmos``, the comparator's ``pair_mirror`` and the DAC's
  ``dac_pmos``) have their capacitance to vcc, so they follow vcc up during the ramp and every
  mirror is off until its reference current pulls the line down, about 0.2 V/ns on ``mirror_pmos``.
  A clamped pull-down (v4) brought ``mirror_pmos`` within 1 % at 5.3, 7.5 and 6.4 ns at typical,
  slow and fast, against 10.1, 11.4 and 9.1 ns, and bias_cmos with it. At fast, though, both
  pull-downs stayed partly on at DC (0.7 uA and 2.7 uA), which moved dac_gate by 0.6 % (operating
  point of bias_generator and slicer_bank on the v4 edit, a hand deck that the tree does not keep).
- bias_tail needs about 16 pC. Its aid is twenty times the comparator's current, and the line
  rose at 0.16 to 0.2 V/ns (about 3 mA) in every version inside the budget. More follower (v2,
  v3) or a larger comparator (v8) gave overshoot of 1.4 to 3.7 % that took over 10 ns to decay,
  because the follower's gate capacitance grows with its size and, near balance, the comparator
  has only tens of microamps to discharge it. The comparator cannot run harder only while the
  line is far off (v5, v6), since its gates sit at iref, about 1.05 V, which leaves about 0.2 V
  for its tail.
- dac_gate follows bias_tail, because its reference sink is a tail unit, and then needs about
  2.3 pC. With comparators of 10 to 20 uA, kept small so that the slicer bank's power moves by
  less than 0.3 %, a follower large enough for 1 mA has its gate charged at only 0.1 to 0.4 V/ns,
  and an aid without a clamp overshoots by 6 to 13 %.
- The generator draws 0.93 mA from vcc at typical (2.32 mW, operating point of the present
  generator in a hand deck), so about 70 uA is left for new comparators. The v4 additions took it
  to 0.98 mA (2.45 mW) at typical and 1.01 mA at fast (operating points of the v4 edit in a hand
  deck).

A pull-down on ``mirror_pmos`` like v4's, with more margin at fast, belongs in any later fix.
For bias_tail, an aid at one point would have to put 6 to 8 mA into the line from about 1.5 ns
on and still stop within 1 %, which neither the comparator's headroom nor its follower's gate
capacitance allowed inside the budget. Distributing the tail bias as currents to a local diode
in each block, so that no block waits on a 15 pF line, is the other route the architecture
names, and the one we would take next.
