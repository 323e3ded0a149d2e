Lane: model and transistor eye centres apart by up to 3.5 ps
============================================================

What failed
-----------

The project's row ``sampling_match`` holds the model's sampling instant less eye centre within
2 ps of the transistor lane's (M3). The lane bench with trained codes (``build/lane02``, every
block on transistors, schematic, clock phase 10 ps) gave:

=========  =====  =========  ======================  ======================  ==========
Corner     Codes  Source     Sampling less centre    Eye edges (delay)       Eye width
=========  =====  =========  ======================  ======================  ==========
typical    12/41  lane       -1.08 ps                1740.1 to 1791.0 ps     0.813 UI
typical    12/41  model      +1.07 ps                1734.6 to 1792.0 ps     0.919 UI
slow       10/34  lane       -4.38 ps                1745.4 to 1795.8 ps     0.805 UI
slow       10/34  model      -3.57 ps                1741.5 to 1797.9 ps     0.903 UI
fast       14/43  lane       +2.67 ps                1734.3 to 1786.8 ps     0.840 UI
fast       14/43  model      +6.12 ps                1727.8 to 1786.3 ps     0.936 UI
=========  =====  =========  ======================  ======================  ==========

The model's edges come from ``quillane-model eye`` on each lane run's own block-run folder and
``quillane-measure eye`` on the lane's own eye file.

Cause
-----

Not settled. The two sampling instants agree: at typical the lane's is 1764.4 ps and the
model's 1764.4 ps from the start of a sent bit, so the clock path's delay and the aperture
from the block runs carry over. The eye centres differ. The right edges agree within 2 ps at
every corner, while the model's left edge opens 4.0 to 6.5 ps earlier than the lane's, so the
model's eye is 11 to 13% wider. The transitions that close the left side of the eye come later
on transistors than in the model. The front end limits at the lane's levels, and a stage that
comes out of limiting slews at its tail current into its load. The model's front end is a linear
response followed by a static compression, which does not move zero crossings, so it has no
such delay. The samplers' kickback on the slicer input, which the front end's AC with the
clock static leaves out, is a second suspect.

Fix
---

None yet, and the row stands on the pending list. The next step is to compare the transistor
front end's step response at the lane's levels with the model's cascade, and if slewing is the
cause, to add a level-dependent delay to the compression.
