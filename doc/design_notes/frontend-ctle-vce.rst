CTLE pair Vce below 0.6 V on signal peaks
=========================================

What failed
-----------

The first ctle_stage took its output straight from the collectors, with a common-mode drop in
the loads that put the collectors at vcc - 0.5 V, the same level as the input. A hand run of
the ctle bench (schematic, typical corner, 600 mVppd differential at DC over all 16 codes)
gave a least Vce of 0.594 V, below the 0.6 V limit. A single-stage operating point at the slow corner put the
emitters at 1.072 V under a 1.875 V input, so Vce at rest was only about 0.76 V there, and the
same swings would have taken it near 0.5 V.

Cause
-----

With the input and the output at the same common mode, Vce at rest equals Vbe, which is
0.80 V at 85 C. The transistor whose base rises and whose collector falls loses both swings
at once. In stage 2, at the bottom code, both are the full steered swing of about 0.14 V per
side, and in stage 1 the input alone reaches 0.15 V per side.

Fix
---

The collectors now sit at vcc - 0.35 V, and each output is taken 0.15 V lower through 1.5
kohm of rppd with 100 uA, bypassed by a 1.35 pF cap_cmim. Input and output stay at
vcc - 0.5 V, so stage 2 is still the same cell, and Vce at rest gains 0.15 V. The ctle bench
now gives a least Vce of 0.66 V at slow and a largest of 1.21 V at fast.
