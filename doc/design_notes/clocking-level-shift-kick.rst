Level shifter kicks at reset release and assertion
==================================================

What failed
-----------

Each divider shifts its reset from vdd to vcc levels in a latch of two ``sg13_hv_pmos`` pull-ups
(0.3 um) and two wide ``sg13_hv_nmos`` pull-downs (10 um), ``xpull_n`` on ``latch_bar`` gated by
``in`` and ``xpull_p`` on ``latch`` gated by ``in_bar``. At release ``latch_bar`` dipped to about
-0.5 V and forward-biased the drain junction of ``xpull_n`` by as much. When reset came from the
running state, ``latch`` dipped below vss the same way, and ``latch_bar`` rose nearly 0.3 V above
vcc. Hand runs of the clocks deck with the shifter nodes written out, an edit that the tree
does not keep (schematic, 12.5 ns), gave, as the worst of the three ranks:

=========================================  =======  =======  =======
Figure, V                                  typical  slow     fast
=========================================  =======  =======  =======
least ``latch_bar``, first release         -0.506   -0.497   -0.484
least ``latch_bar``, second release        -0.501   -0.487   -0.482
largest ``latch`` above vcc, releases      0.151    0.139    0.162
least ``latch``, reset asserted            -0.405   -0.376   -0.422
largest ``latch_bar`` above vcc, asserted  0.277    0.295    0.253
=========================================  =======  =======  =======

Cause
-----

From release until the latch has fallen, nothing holds ``latch_bar``. ``xpull_n`` turns off as
``in`` falls, and its pull-up does not turn on before ``latch`` is low. Two couplings act on the
floating node in turn:

- The 40 ps fall of ``in`` couples through the gate-drain capacitance of the 10 um ``xpull_n``,
  which took ``latch_bar`` to -0.38 V at slow within 20 ps of reset crossing vdd/2.
- The latch and the steering base then fall by about 2 V past ``latch_bar``, which couples
  through the cross-coupled pull-up and the output stage's ``xraise`` and ``xlift``. This took
  it down by another 0.35 V when the first kick was removed (hand run ``r8_slow``). In the old
  netlists only the junction and the reverse-biased ``xpull_n`` limited it.

The edge of ``in_bar`` kicks ``latch`` through the gate-drain capacitance of ``xpull_p`` in the
same way, above vcc at release and below vss when reset comes. The kick at release also lifts
the steering base, which delays the release.

Fix
---

Three parts, in every divider:

- ``xpull_n`` takes its gate through about 4.3 kohm of ``rppd`` (0.5 um by 8 um), so that its gate
  falls slowly enough for it to hold ``latch_bar`` while most of its channel charge goes.
- A new 2 um ``sg13_hv_nmos`` (``xrelease``) from vdd to ``latch_bar``, gated by ``in_bar``,
  pulls ``latch_bar`` toward vdd as soon as ``in_bar`` rises. It is off under reset, where its
  gate is at vss, and while running, where ``latch_bar`` is at vcc above its gate.
- A ``cap_cmim`` from ``in`` to ``latch`` (10 fF in ranks 2 and 3, 25 fF in rank 1) cancels the
  kicks of ``in_bar`` on ``latch``. In rank 1 it is large enough that the falling ``in`` gives the
  latch a head start, which wins back the release time that the first two parts cost.

The final netlists give, from the same hand edit of the deck:

=========================================  =======  =======  =======
Figure, V                                  typical  slow     fast
=========================================  =======  =======  =======
least ``latch_bar``, first release         -0.036   -0.066   -0.023
least ``latch_bar``, second release        -0.034   -0.061   -0.022
largest ``latch`` above vcc, releases      0.001    0.000    0.001
least ``latch``, reset asserted            -0.124   -0.078   -0.169
largest ``latch_bar`` above vcc, asserted  0.112    0.135    0.094
=========================================  =======  =======  =======

Every other node of the shifters also stays within 0.3 V of forward bias. The largest is the
steering base, up to 0.21 V above vcc at fast about 1 ns after reset is asserted from the running
state (the lift through ``xcouple`` described in ``clocking-steering-reverse-veb.rst``), against
0.28 V with the old netlists.

In the clocks bench (schematic, ``signoff sim signoff/quillane.toml clocks --corner
typical,slow,fast --out build/runs/clocks`` on the trees before and of 754ca69) every figure of
rank 1 stayed within 0.2 mV and 0.01 ps, and ``reset_state_ok`` stayed 1. After both releases i1
first rose on the same 8 GHz edge as before, and after the second release at slow q1 first fell
138 ps after it, against 157 ps. ``veb_reverse_max_v`` went from 0.389, 0.316 and 0.444 V to 0.367,
0.263 and 0.433 V. The moves of q2 and q3 come from the larger steering devices of
``clocking-steer-current.rst``. The demux and tspc benches at slow met every row, with the rank
margins within 0.004 of their earlier values (``signoff sim signoff/quillane.toml demux tspc
--corner slow --out build/runs/demux_tspc_slow`` on the tree of 754ca69).

The CI run of 8dd336d, clocks bench (schematic blocks, the same divider netlists), printed the
same ``veb_reverse_max_v`` and no figure for the second release. Its ``clocks.txt``, read by hand
from reset crossing vdd/2 to the first falling zero crossing of the differential q1, also gives
138 ps after the second release at slow.

Reset now takes longer to take hold, because the latch node carries the cancelling cap and
rises through its 0.3 um pull-up. The latch crossed vcc/2 0.92 to 1.20 ns, 1.34 to 1.72 ns and
0.64 to 0.86 ns after reset rose at typical, slow and fast, against 0.54 to 0.60, 0.83 to 0.93
and 0.37 to 0.43 ns before (the hand runs above, on both netlists). Every rank still rests at
i = 0 and q = 1 before the bench's second release, 2 ns after reset is asserted.

Attempts
--------

Each attempt below is a hand edit of the netlists and the clocks deck that the tree does not
keep. The names in parentheses only label the runs. The gate resistor alone (``r8_slow``) left
-0.41 V at slow, and ``xrelease`` alone (``l2_slow``) -0.35 V, because each removes only one of the
two couplings. A 2.2 kohm gate resistor with ``xrelease`` (``r4l2_slow``) left -0.16 V, and a 1 um
``xrelease`` with the 4.3 kohm resistor (``r8l1_slow``) -0.11 V. With the 10 fF cap of ranks 2 and
3, q1 first fell 134.5 ps after release at slow against 130.5 ps before (``short_A2_slow``), hence
the larger cap in rank 1. A 0.5 um cross-coupled pull-up, tried for a faster assertion, fought the
pull-down at release, and after a 2 ns reset from the running state q1 first fell 252 ps after the
release, one 8 GHz period late (``short_A1_slow``, against 157 ps in ``short_orig_slow``). The
``short_*`` runs assert reset at 4 ns and release it at 6.1 ns.
