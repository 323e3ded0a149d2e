Lane bench: interpolated ngspice output lost rows
=================================================

What failed
-----------

The first lane deck asked ngspice for output on the 1 ps grid with ``.option interp``. The run
on stand-ins reached the stop time of 21.875 ns, yet the raw file held 17,074 rows where 21,876
were due. The first eight rows all carried time 0, and the rows after them were stamped 1 ps
apart, so the last row claimed 17.066 ns. Every waveform was therefore shifted and compressed
in time, with no error in the log.

Cause
-----

Not found. ngspice 45 warns "Interpolated raw file data!" and writes whatever rows its
interpolation produced, whether or not they cover the run.

Fix
---

The deck no longer sets ``interp``. ngspice writes every accepted time step, and lane.py
puts each saved vector on the 1 ps grid itself by linear interpolation. It refuses a raw file
whose time runs backwards or ends short of the stop time, so a cut or shifted run fails the
bench instead of giving figures.
