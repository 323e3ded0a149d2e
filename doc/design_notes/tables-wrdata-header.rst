Device tables: a wrdata file read without its header
====================================================

What failed
-----------

``read_wrdata`` in ``tables/sweep.py`` took the first line of a file as the vector names
without looking at it. A file written without ``wr_vecnames`` therefore lost its first data
row as a header and was read as good whenever the row held as many fields as the columns
expected. The MOS tables count their sweep points and would catch it, but the HBT fT runs have
no count.

Cause
-----

The header was checked for its number of fields only.

Fix
---

A header line whose every field is a number is refused. ``tests/test_tables.py`` holds a
three-row file without a header among its garbled inputs, which the old reader passed.
