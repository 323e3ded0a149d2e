Stream map
==========

The slicer bank hands the demux tree two 8 Gb/s streams. The even sampler takes b(2k) on a
rising edge of the 8 GHz clock, and the odd sampler takes b(2k-1) on the falling edge before it.
Both change together after the rising edge, so each 125 ps interval carries an (odd, even) pair
with the odd bit first. Every 1:2 cell below passes the earlier bit of a pair to its a output and
the later bit to b. Each stage therefore splits its input by one more bit of the serial index,
and stream sJ ends up with exactly the serial bits 16n + J.

Streams
-------

The a/b columns give the output taken at each rank, so s13 is the odd stream's b output at
rank 1, b at rank 2 and b at rank 3. The instance is the rank 3 cell in ``spice/demux_tree.spice``.

======  ===========  =======  ======  ======  ======  ==================
Stream  Serial bit   Slicer   Rank 1  Rank 2  Rank 3  Rank 3 cell
======  ===========  =======  ======  ======  ======  ==================
s0      16n + 0      even     a       a       a       ``xrank3_even_aa``
s1      16n + 1      odd      b       a       a       ``xrank3_odd_ba``
s2      16n + 2      even     b       a       a       ``xrank3_even_ba``
s3      16n + 3      odd      a       b       a       ``xrank3_odd_ab``
s4      16n + 4      even     a       b       a       ``xrank3_even_ab``
s5      16n + 5      odd      b       b       a       ``xrank3_odd_bb``
s6      16n + 6      even     b       b       a       ``xrank3_even_bb``
s7      16n + 7      odd      a       a       b       ``xrank3_odd_aa``
s8      16n + 8      even     a       a       b       ``xrank3_even_aa``
s9      16n + 9      odd      b       a       b       ``xrank3_odd_ba``
s10     16n + 10     even     b       a       b       ``xrank3_even_ba``
s11     16n + 11     odd      a       b       b       ``xrank3_odd_ab``
s12     16n + 12     even     a       b       b       ``xrank3_even_ab``
s13     16n + 13     odd      b       b       b       ``xrank3_odd_bb``
s14     16n + 14     even     b       b       b       ``xrank3_even_bb``
s15     16n + 15     odd      a       a       a       ``xrank3_odd_aa``
======  ===========  =======  ======  ======  ======  ==================

Words
-----

All sixteen streams change on the same rising edge of the rank 3 clock. The latest bit on
them is always an even bit, the one on s14, so the sixteen bits that appear together after one
edge are b(16n - 1) to b(16n + 14). In serial order they are:

    s15 (bit 16n - 1, from word n - 1), s0, s1, ..., s14

For example, after the edge that puts b(160) on s0, s14 carries b(174) and s15 still carries
b(159). b(175) arrives on s15 one edge later, together with b(176) on s0. The TSPC flops and
rx_logic must therefore take s15 one 1 GHz cycle late to build a word b(16n) to b(16n + 15).

Error stream
------------

e carries the error sample of b(16n + 14), the even bit on s14. The decimator's flops sample
on the same rising clock edges as the b path of the rank 1, 2 and 3 cells that lead to s14, so
e changes on the same rank 3 edge as s14 and belongs to the same word. For the adaptation,
d[k] is b(16n + 14) on s14, and the bit before it, b(16n + 13), is on s13.

Latency
-------

The latency from the slicer's sampling edge of b(16n + 14) to the change of s14 at the tree's
output is given below (``benches/demux.sp`` with the real slicer bank and clock buffer,
``signoff sim signoff/quillane.toml demux --corner C --out build/runs/demux_C`` with C typical,
slow and fast, on the tree of 5b11c8b, schematic). The earliest bit of the same group,
b(16n - 1) on s15, was sampled 15 serial bits (937.5 ps) earlier, so its latency is longer by
that amount.

=========  ============================  ==============================
Corner     s14, latest bit of the group  s15, earliest bit of the group
=========  ============================  ==============================
typical    683 ps                        1621 ps
slow       736 ps                        1673 ps
fast       639 ps                        1577 ps
=========  ============================  ==============================

Which absolute bit lands on s0 depends on which 8 GHz edge starts divider_rank1 after reset,
as described in ``doc/clocking.rst``. The demux bench numbers the serial bits from its own reset release so that s0 carries
b(16n), as the table states (``doc/demux.rst`` gives its timing). A bench that releases reset at another point
of the clock cycle moves the word boundary in steps of two serial bits, but never the order of
the streams.
