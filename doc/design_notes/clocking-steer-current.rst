Collector current of the divider steering devices
=================================================

What failed
-----------

Under reset the ``npn13G2v`` steering device of each divider carries the whole q latch tail. The
netlists gave it only ``Nx=1``, so the simulation ran the model's default emitter of 0.12 x 2.5 um,
while the kit's symbol and layout cell default to 0.12 x 1 um. The kit gives two limits for this
device:

- The SG13G2 Process Specification (section 3.3) gives ``NPN13G2V_ICMAX`` as 0.5 mA for a
  0.12 x 1 um emitter.
- The kit's layout cell for ``npn13G2V`` gives Ic,max as 0.41 mA for the same emitter at
  Vce = 2 V, and half of that at Vce = 0.5 V.

We take the limit to scale with emitter length and emitter count. Under reset the steering
collector sits on the low q output and its emitter one Vbe under a base near vcc, so Vce is only
0.5 to 0.7 V, and the half figure of the layout cell applies, about 0.2 mA per um of emitter.
Hand runs of the clocks deck with a sense source in each steering collector, an edit that the
tree does not keep (schematic, 12.5 ns), and the clocks bench on the tree before 754ca69
(``signoff sim signoff/quillane.toml clocks --corner typical,slow,fast --out build/runs/clocks``)
gave:

=============  =====  ===================  ==================  ===============
Block          Tail   Current under reset  Per um of 2.5 um    Vce under reset
=============  =====  ===================  ==================  ===============
divider_rank1  1.2    1.19 to 1.27 mA      0.48 to 0.51 mA/um  0.65 to 0.71 V
divider_rank2  0.7    0.70 to 0.74 mA      0.28 to 0.30 mA/um  0.54 to 0.57 V
divider_rank3  0.5    0.50 to 0.53 mA      0.20 to 0.21 mA/um  0.49 to 0.56 V
=============  =====  ===================  ==================  ===============

Ranks 1 and 2 were over the limit even with the 2.5 um emitter, and rank 3 was at it. All three
would be far over it with the 1 um emitter that a layout from the kit's defaults would have.
Rank 1 also ran in high injection, with its base pulled 0.22 V below vcc at slow by the base
current.

Fix in ranks 2 and 3
--------------------

The steering device and its dummy on ``q_p`` now have their emitter written out, the same for
both, so the two q outputs carry equal loads. Ranks 2 and 3 use ``Nx=2 le=2.5u`` (5 um) and
``Nx=1 le=3.5u`` (3.5 um). Both carry 0.14 to 0.15 mA per um under reset, about 70 % of the
halved limit at a Vce of 0.48 to 0.55 V. The current density is then about 1.2 mA/um^2, a third
of the density at the fT peak in ``tables/ft_npn13G2V_nx1_25c.csv``. The steering device only
switches once at release, so it gains nothing from more current density.

The larger base nodes make ranks 2 and 3 let go later, which they can afford. Their q latch stays
transparent for a 4 GHz or 2 GHz half period after their first input edge. At slow q2 first fell
53 ps after the first fall of q1, against 32 ps before, and q3 55 ps after q2, against 53 ps
(the clocks bench run as above on the trees before and of 754ca69). The larger collectors load q2
and q3. Against the old netlists the 20 to 80 % edge of q2 is 1.6 to 3.1 ps slower, that of q3 0.8
to 1.3 ps, ``delay_q3_ps`` is 1.2 to 1.9 ps later, and the swings moved by at most 1.3 mV. Rank 1's
figures did not move. In the demux bench at slow (``signoff sim signoff/quillane.toml demux
--corner slow --out build/runs/demux_slow`` on the trees before and of 754ca69) the rank margins
went from 0.443, 0.492 and 0.482 to 0.443, 0.495 and 0.481, with no errors.

Rank 1, not fixed
-----------------

Rank 1 would need 6 um of emitter or more. With ``Nx=2 le=4u`` (8 um, 0.15 to 0.16 mA/um) its
release came too late. The larger device rests with its emitter, and so the q latch tail,
0.15 V higher than the overdriven 2.5 um device did, and at release only the tail sink pulls the
tail down to where the clock pair takes over. Its base node is also larger. At slow, q1 then
missed the first falling 8 GHz edge after release and ``reset_state_ok`` read 0 (clocks bench
on a hand edit of the netlists that the tree does not keep, with an early form of the level
shifter fix of ``clocking-level-shift-kick.rst``).

We tried to win the time back in rank 1's own level shifter and emitter resistor. First fall of
q1 after reset crosses vdd/2 at slow, from hand runs of the clocks deck on hand edits of rank 1
that the tree does not keep (schematic, 1.6 ns). The names in the last column only label the
runs. The q latch is transparent until about 165 ps, and i1 must rise on the second rising 8 GHz
edge, about 190 ps.

============================================================  ========  ========  ==============
Rank 1 variant                                                q1 falls  i1 rises  Run
============================================================  ========  ========  ==============
old netlists                                                  130.5 ps  187.5 ps  ``orig_slow``
8 um device                                                   256.5 ps  317.0 ps  ``r8l2_slow``
and a 370 ohm emitter resistor (tail as low as before)        167.5 ps  201.0 ps  ``s1R370_slow``
and 75 fF ``xcouple``, 16 um ``xpull_p``, 12 um inverter      152.0 ps  191.0 ps  ``s1R370B_slow``
and 31 fF from ``in`` to ``latch``                            137.5 ps  188.5 ps  ``s1I_slow``
as the last, with 20 um ``xpull_p``, 14 um inverter, 38 fF    136.5 ps  188.0 ps  ``s1N_slow``
============================================================  ========  ========  ==============

Larger shifter devices without the cap to ``latch`` (up to 123 fF, 30 um and 20 um) brought q1
no earlier than 152 ps, because a wider pull-down kicks the latch further up at release. The last
variant met the clocks bench at every corner (the bench on that hand edit, which the tree does
not keep, ``reset_state_ok`` 1, ``veb_reverse_max_v`` 0.368, 0.203 and 0.433 V at typical, slow and
fast), with q1 edges 1.8 to 2.5 ps slower. But its latch node, with 75 fF and 38 fF on it, charged
too slowly through the 0.3 um cross-coupled pull-up when reset came from the running state. In the
same run at slow q1 rested at only 0.23 to 0.32 V before the second release and fell 35 ps after
it, before any clock edge, so rank 1 had not gone back into reset. A 1 um pull-up made its latch
cross vcc/2 1.15 ns after reset rose, but after the 2 ns reset q1 then first fell 254 ps after the
release, one 8 GHz period later than the 157 ps of the old netlists (hand runs with reset asserted
at 4 ns and released at 6.1 ns, ``short_B2_slow`` and ``short_orig_slow``). The demux bench at slow
did not finish on those netlists, with a time step too small in the error decimator's
slave latch at 16.3 ns (the demux bench on the same hand edit), which was not looked into.

Rank 1 therefore keeps its ``Nx=1`` device, its 250 ohm resistor and its shifter sizes. The next
step is a steering path that does not slow the release, for example a base driver that pulls
the base down actively instead of through ``xcouple``, or a tail resistor sized together with
a level shifter that has a stronger pull-up on its latch.
