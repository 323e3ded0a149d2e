Build: CI depended on the machine's Python
==========================================

What failed
-----------

With the distribution's python3 first on PATH, ``make check`` stopped at its first step.
Debian marks its Python as externally managed, so ``pip install -r requirements.txt`` refused
to write into it. ngspice was checked for but never installed, and a failed ``signoff run``
stopped the recipe before ``signoff/pending`` was printed, so CI showed no open items on the
run that needed them most.

Cause
-----

The Makefile installed the Python packages into whatever python3 it found, and every tool
came from the machine as it stood. The decks call ``shell python3`` and the lane bench is
``python3 benches/lane/lane.py``, so the interpreter that signoff's runs find on PATH is the
one whose packages they need.

Fix
---

``make deps`` now does the following:

- installs from apt whatever is missing of ngspice, cmake (with ctest), g++, make, patch,
  rsync, python3 and python3-venv, and fails with the missing package names where it can't
  (no apt-get, or not root)
- fails with a plain message if ``signoff`` is not installed
- creates a virtual environment in ``build/venv`` from ``/usr/bin/python3`` and installs
  ``requirements.txt`` into it

The Makefile puts ``build/venv/bin`` first on PATH for every recipe, so ``signoff run``,
``signoff sim`` and the decks they start use the venv's python3. ``make deps`` checks this
and stops if another python3 comes first. ``make check`` runs the unit tests and signoff on
every configuration whatever the result before it, always prints ``signoff/pending``, and
exits non-zero if either failed. matplotlib is installed into the venv only by ``make plots``,
so CI does not need it.

The ctest case ``tool_known_streams`` used ``PASS_REGULAR_EXPRESSION``, under which ctest
ignores the exit code. It now runs through ``model/tests/expect_output.cmake``, which needs
both exit 0 and the expected printout. Two cases check the check itself: a wrong printout
and a failed run with an empty pattern must both fail.

What was run
------------

``make deps``, ``make model`` and ``make test`` were run with an empty HOME and
``PATH=/usr/bin:/bin:/usr/local/bin``, with PDK_ROOT kept from the environment, building a
fresh venv in a separate build folder. ``make deps`` was also run with a PATH that had no
ngspice and no apt-get, and with one that had no signoff, and stopped with the missing
name each time. ``signoff sim signoff/quillane.toml channel --corner typical`` was run
through the venv. ``make check``, ``signoff run`` and ``make lane`` were not run for this
change, and no apt package was installed, since every tool was present.
