CTLE monotonic count that passed a broken DAC
=============================================

What failed
-----------

The ctle bench printed ``monotonic_codes`` as code 0 plus every code whose peaking was not
below that of the code before, counted anywhere in the sweep. A stuck boost0 makes codes 2k
and 2k + 1 equal, and every equal pair counted, so the broken DAC still scored 16. Peaking
that goes up and down at alternate codes scored 8 and met the specification's row, although
no run of rising codes was longer than two.

Cause
-----

The count took "does not fall" for "rises", and it summed steps over the sweep instead of
asking for consecutive codes.

Fix
---

``tools/frontend/peaking.py`` now gives the figure. It reads the 16 peaking values that the
bench writes to ``peaking.txt`` and prints the number of codes in the longest run in which
every code's peaking is at least 0.05 dB above the code before. The smallest step that a
working bit gives in this CTLE is boost0 from code 0 to 1 at the fast corner, about 0.1 dB,
so the step is half of that. A dead bit gives 0 dB and a reversed one a fall, and neither
scores. The tool prints no figure, and exits non-zero, for a missing file, a missing or
repeated code, a value that is not a finite number or any other line in the file, so the row
fails.

``tests/test_frontend_measures.py`` checks the count on files in ``tests/cases/frontend``:
peaking from a typical run (16), a dead boost0 (2), alternation (2), a dip at code 9 (9) and
a dip at code 5 (11). Further cases check that a flat sweep counts 1 and a single rise 2,
that rises of 0.04 dB do not count and rises of 0.06 dB do, and that bad files fail. The
bench's own control block is also run around two RC shelves whose peaking is known, through
the tool.
