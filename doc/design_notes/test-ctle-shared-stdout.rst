Test: the ctle measurement test lost its figure to a shared stdout
==================================================================

What failed
-----------

CI on 3e5e665 exited 2 after 2,117 s: ``CtleMeasure.test_peaking_rises_with_code`` in
``tests/test_frontend_measures.py`` found no ``monotonic_codes`` in ngspice's output. The same
test had passed on the clean-clone run of 3b447ed, whose test files are the same. Run by hand
on this machine, the test's sweep (``ctle_figures``) lost the figure in 11 of 60 runs.

Cause
-----

The test runs the ctle bench's own control block with ngspice's stdout on a pipe, which the C
library buffers in full. The block's ``shell python3 tools/frontend/peaking.py`` writes
``monotonic_codes = N`` straight to the same pipe, while part of ngspice's own text is still in
its buffer. When that buffer had last been flushed in the middle of a line, the figure landed
inside one of ngspice's lines (it split ``Using SPARSE 1.3 as Direct Linear Solver`` after
"Linear"), and the test's pattern, anchored at the start of a line, did not find it.

signoff starts each bench as ``stdbuf -oL ngspice -b``, so ngspice's lines reach the log whole
before the tool's line, and the bench's own runs were not exposed: the ``monotonic_codes`` line
stands on its own line in all three ctle logs of the 3b447ed run.

Fix
---

The test starts ngspice under ``stdbuf -oL`` as signoff does, and ``make deps`` checks for
``stdbuf`` (coreutils). With the change, the same sweep gave the figure in 180 of 180 runs,
against 49 of 60 without it.
