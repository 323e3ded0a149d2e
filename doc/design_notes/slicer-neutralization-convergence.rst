Slicer bank: the neutralizing npn13G2 and the front end's operating points
==========================================================================

What failed
-----------

The front end's operating points (pads, input_termination, both ctle stages and the drawn
slicer bank as their load, ``front_end_circuit`` of ``benches/model/block_runs.py``) needed gmin
stepping at every boost code, about 4 s of CPU each. Even with a ``.nodeset`` on every named
node from a converged point they still needed it. We ran them at typical and 25 C on the drawn
block's extraction, and on copies of it with the 18 neutralizing npn13G2 changed
(``build/runs/neutral_op``, ``make_decks.py`` and ``seeded.py``, folders ``typical_ext_25``,
``typical_extfloat_25``, ``typical_extcmim_25`` and ``typical_extnone_25``, ngspice's elapsed
time in ``seeded16.log``):

======================================  ==================  =====================
Neutralizer in the extraction           16 codes, seeded    gmin stepping, seeded
======================================  ==================  =====================
npn13G2, emitter tied to base           123 s               all 16 codes
npn13G2, emitter left open              143 s               all 16 codes
cap_cmim 1.14 um between the same nets  11 s                none
none                                    15 s                none
======================================  ==================  =====================

Without the seed every variant still needs gmin stepping at every code. The seeded start only
helps once the neutralizing npn13G2 are gone.

Cause
-----

The kit's VBIC model of an npn13G2 with no forward junction and its emitter held at or above its
base has no operating point that Newton's method can reach. A single device between two sources
with its base tied to its emitter (``build/runs/neutral_single/tied.sp``) needs 139 iterations
and gmin stepping, at any Vcb. An iteration limit of 1000, other abstol, reltol or gmin, and
``selft=0`` change nothing, and an emitter 0.01 or 0.2 V above the base needs gmin stepping too.
With the emitter 0.2 V below the base the same device converges in 9 iterations, and with
1 kohm from base to emitter in 8. A ``.nodeset`` cannot help, because it reaches no internal
node of the model. Each of the 18 neutralizing devices of the block is such a device.

Fix
---

Every neutralizer is now a cap_cmim between the same nodes, input to the output of its own
side. The kit's rules allow none under 1.14 um a side or 1.3 um2 (MIM.a, MIM.f). A 1.14 um
square has 1.2996 um2 and fails MIM.f, so each is 1.14 by 1.145 um. At 1 GHz and 25 C
(``build/runs/neutral_cap_size``) it gives more than the Cbc it cancels:

===========================================  =======  =======  =======
Capacitance, Vbc = -0.3 V                    typ      wcs      bcs
===========================================  =======  =======  =======
Cbc of a conducting track device (Nx=1)      1.80 fF  1.96 fF  1.65 fF
cap_cmim 1.14 by 1.145 um                    2.14 fF  2.34 fF  1.94 fF
===========================================  =======  =======  =======

The layout's cmim cell puts a single Vmim in the middle of so small a plate and moves the
bottom plate's stack out beside it. With the capacitors in the rows where the npn13G2 stood the
block is 188.7 by 351.8 um (layout program), down from 196.8 by 352.5 um. The kit's DRC is
clean, LVS matches and every row of ``signoff/slicer_bank.toml`` is met at the three corners
(``build/runs/slicer_bank_signoff_cmim``). The threshold DAC's switches became hv in the same
change (``slicer-dac-supply-order.rst``).

The front end on the new extraction, rerun together with the old one at typical and 25 C
(``build/runs/neutral_op/rerun.log``, folders ``typical_npndrawn_25`` and
``typical_cmimdrawn_25``):

=============================  ===========================  ===========================
16 codes, CPU                  npn13G2 neutralizers         cap_cmim neutralizers
=============================  ===========================  ===========================
from the deck's own start      62.8 s, gmin at every code   36.4 s, gmin at every code
seeded from a converged point  101.0 s, gmin at every code  12.9 s, Newton only
=============================  ===========================  ===========================

The seeded points now converge by plain Newton iterations, 11 at the last code. Without a seed
they still need gmin stepping, though it takes about 40 % less CPU than before.

The capacitors keep the hysteresis fix. The offset bench at typical on 16 mismatch samples
(``signoff sim signoff/quillane.toml offset --corner typical``, extracted block) gives:

======================  =========================  =========================
Figure, mV              npn13G2                    cap_cmim
======================  =========================  =========================
hysteresis_even_mv      mean 2.81, 2.08 to 3.38    mean 2.46, 1.83 to 3.11
hysteresis_odd_mv       mean 2.97, 2.24 to 3.49    mean 2.88, 1.74 to 3.74
offset_even_mv          mean 0.62, sigma 3.29      mean 1.15, sigma 2.36
offset_odd_mv           mean 0.64, sigma 3.36      mean 0.14, sigma 2.82
offset_mv               -10.76 to 12.09 (3 sigma)  -9.08 to 11.05 (3 sigma)
======================  =========================  =========================

The runs are ``build/runs/offset_typical_npn`` (the tree before the change) and
``build/runs/offset_typical_cmim``. The ramp moves 0.25 mV a period, so the odd sampler's
largest hysteresis, 3.74 mV in one sample, is one step above the largest before.
