Lane bench: word order of the streams
=====================================

What failed
-----------

The first lane run on stand-ins rebuilt the serial sequence as s0, s1, ..., s15 from the
bits read at one instant. It counted 6 errors in 224 stream bits, every one of them at s15.

Cause
-----

The odd bit of each aligned pair is the earlier one, so the sixteen bits that appear after one
rank 3 edge run from b(16n - 1) on s15 to b(16n + 14) on s14. s15 still holds the last bit of
the previous group when s0 to s14 hold the new one. Read as the last bit of the word, it sat
sixteen bits out of place and matched the PRBS7 only by chance.

Fix
---

lane.py rebuilds each word as s15, s0, s1, ..., s14, which is the order that
``doc/stream_map.rst`` gives. The same stand-in run then showed 0 errors in 224 stream bits.
The order is a fixed table in the bench and is never searched.
