Channel: temperature on the dielectric branches
===============================================

What failed
-----------

The trace's loss at 8 GHz must rise from 12.3 dB at -25 C to 16.0 dB at 85 C. Copper's
3.9e-3/K on the series resistors gives only about 0.8 dB of the 2 dB between 25 C and 85 C, so
the dielectric has to carry the rest. We first put a temperature coefficient on the resistors of
the dielectric branches (a resistor in series with a capacitor to ground). In the ABCD model of
``tools/channel/fit_trace.py``, scaling those resistors by 1/1.17, the change needed from 25 C to
85 C, moved the branches' conductance at 8 GHz by less than 1 %, and by less than 4 % anywhere
from 1 to 16 GHz.

Cause
-----

Scaling a branch resistor by a factor ``s`` gives the branch at frequency ``f`` the admittance
that it had at ``s f``, divided by ``s``. Where the sum of the branches rises in proportion to
frequency, which is exactly the loss tangent that we fit, those two effects cancel. Only the
band's edges move.

Putting the whole rise on the copper instead would need about 1.0e-2/K, two and a half times
the real coefficient, and would distort the skin resistance against frequency. We did not use it.

Fix
---

The coefficient sits on the dielectric capacitors (``tc1=2.9e-3``). Scaling a branch capacitor by
``s`` gives the branch at ``f`` the admittance that it had at ``s f``, without the division, so
the conductance in the band grows by ``s``. The corners move down by the same small factor, which
reads as a dielectric whose relaxation strength grows with temperature. The three losses at 8 GHz
then land within 0.014 dB of the specification's values in the fit and in ngspice.
