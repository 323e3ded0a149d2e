Model: ramps below the CPU budget
=================================

What failed
-----------

The first complete ramps on the synthetic set ran at 5.0e6 bits per second with the logic in
the loop, half of the 1e7 that the architecture's CPU budget asks for. A profile put 45 % of
the time in convolving the pattern with the pulse and 17 % in the compression's lookups, and
8 % in the Verilated logic.

Cause
-----

Every rebuild of the decision table (each 0.01 C) and every probe of the margin search mixed the
two nearest channel states into a new pulse of about 3,500 samples and convolved the 127-bit
pattern with all of its 107 taps again. The compression searched its x points twice a bit.

Fix
---

The window on the pulse's own UI/32 grid is linear in the pulse, so we keep the windows of each
channel state, code and grid point once built, and a window at any temperature and phase is
the linear mix of four of them. A table rebuild costs four 127-point mixes, and over a whole
ramp the sampling instant and the margin's crossings visit only a few grid points per state.
The compression takes its segment from the x step when the points are uniform. The same four
ramps then ran at 1.68e7 bits per second. The cold-start margin moved from 0.3362 to 0.3367 UI,
because the slope for the jitter term is now taken over one grid step.
