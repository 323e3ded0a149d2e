A dead line held LOCKED
=======================

LOCKED was left only on a stuck threshold or on 64 words without a transition, and the
errored-word count was never looked at (design review item V1). On a part whose sampler offset
is small, noise on a dead line makes transitions, so a link lost after lock stayed LOCKED with
every word errored. LOCKED now fails with cause 7 when errored words reach 32 in the last 64,
counted by a 64-bit history of the checker's flags with a running count, so the window slides
by one word. The Icarus tests in ``tests/test_rtl_units.py`` drive ``rx_sequencer`` with forced
flags: 31 errored words in 64 hold LOCKED, 32 fail it, and 32 across a 64-word boundary fail it
too. A line that stops switching now fails with cause 7 before the 64-word run gives cause 5,
since every word without a transition is errored.
