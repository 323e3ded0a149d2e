Receiver logic
==============

``rx_logic`` is the slice's digital back end, written in synthesisable SystemVerilog for
sg13g2_stdcell. It takes the 64 data bits and 4 error bits that the TSPC stages deliver at
250 MHz, forms the 128-bit word on its own 125 MHz word clock, and trains the slice. Training
adapts the error threshold and the CTLE boost by sign-sign LMS, steps through a sequencer with
time-outs, and proves the result with a PRBS7 checker. An APB port on the word clock holds the
control and status registers.

=================  ==========================================================================
File               Contents
=================  ==========================================================================
rx_logic.sv        top level, ports as below
rx_clocks.sv       word clock divider, reset synchronisers for clk250 and word_clk
rx_capture.sv      falling-edge capture of two consecutive 250 MHz cycles
rx_word.sv         pair register and word assembly
rx_prbs_check.sv   self-synchronising PRBS7 checker, transition detection, saturating counts
rx_adapt.sv        threshold and boost loops, dither windows, end detection of both codes
rx_sequencer.sv    training states, time-outs, errored-word window and failure causes
rx_registers.sv    APB register file
=================  ==========================================================================

Ports
-----

============  =========  ==================================================================
Port          Direction  Use
============  =========  ==================================================================
clk250        in         250 MHz from the clock driver, inputs taken on its falling edge
reset         in         active high, asserts asynchronously, released synchronously inside
data_in       in         64 bits, bit 4s + j is stream s in 1 GHz slot j of the cycle
error_in      in         4 bits, bit j is the error sample of stream 14 in slot j
word_clk      out        125 MHz, clk250 divided by 2 in a flop
word          out        128 bits, bit 0 earliest
boost         out        4 bits to the CTLE, changes only on word_clk
threshold     out        6 bits to the slicer bank's DAC, changes only on word_clk
state         out        training state, coded as in the table below
psel ...      in/out     APB slave on word_clk: psel, penable, pwrite, paddr[7:0], pwdata,
                         prdata, pready, pslverr
============  =========  ==================================================================

Word
----

Stream s of slot n carries serial bit 16n + s for s = 0 to 14, and stream 15 carries bit
16n - 1, the bit just before stream 0 of its own slot (see the stream map). A word holds eight
slots from two 250 MHz cycles, with word bit 16t + s taken from slot t. Stream 15's bit for slot
t arrives in slot t + 1, and for the last slot of a word in the first slot of the next cycle. So
we keep each pair of cycles in a register for one word clock and then add the late bit. The word
therefore leaves one word clock after its pair was taken. For example, word bit 15 comes from
data_in bit 61 (stream 15, slot 1) of the word's first cycle, and word bit 127 from data_in bit
60 of the cycle after the pair.

Which 250 MHz cycle starts a word follows from reset release, because the divider holds
word_clk low through reset and starts a fixed number of clk250 edges after it. The checker
needs no particular boundary.

Training
--------

Each word carries eight error samples. A sample belongs to the even bit d[k] on stream 14 of its
slot, and the bit before it, d[k-1], sits on stream 13 of the same slot. With data as +1 and -1,
only samples with d[k] = +1 vote:

* threshold vote sign(e[k]), where e = 1 (slicer input above the threshold level) counts +1,
* boost vote sign(e[k]) * d[k-1].

The votes of a word add into one accumulator per loop. When an accumulator reaches +2^shift or
-2^shift, the loop's code steps by one on the next word and the accumulator starts again from
zero, so a code moves at most one step a word. Codes saturate at 0 and 63 (threshold) and at 0
and 15 (boost). The shifts come from the control register. A threshold shift above 12 acts as
12, and a boost shift less than the threshold shift plus 3 acts as the threshold shift plus 3.
The threshold loop therefore always runs at least eight times faster than the boost loop.

With random data about four samples a word vote. At the reset shifts (threshold 3, boost 6) the
threshold needs 8 like votes per step and boost 64, so the fastest slew is a threshold step
every 2 words and a boost step every 16 words.

=========  ====  ===============================================  ======================
State      Code  Leaves when                                      Time-out (words)
=========  ====  ===============================================  ======================
RESET      0     the word after reset release, if enabled
DETECT     1     16 words in a row carry a transition             4,096 to NO_SIGNAL
THRESHOLD  2     the threshold has settled (below)                65,536 to FAILED
BOOST      3     boost has settled (below)                        262,144 to FAILED
CHECK      4     4,096 words in a row without a PRBS7 error       3 failed tries to FAILED
LOCKED     5     32 errored words in any 64, or 64 words in
                 a row without a transition: FAILED
FAILED     6     reset, restart or enable cleared
NO_SIGNAL  7     reset, restart or enable cleared
=========  ====  ===============================================  ======================

The start codes are loaded from the start register on entering THRESHOLD. The threshold loop
runs from THRESHOLD on, in every state up to and including LOCKED. The boost loop runs from
BOOST on and keeps running in LOCKED. Setting freeze_boost holds boost in LOCKED only, for test,
and never during training. Clearing enable holds the sequencer in RESET, and writing restart
sends it back to RESET for one word.

A loop has settled once its code has stayed within a band for 64 full steps' worth of votes
(64 times 2^shift). For the threshold the band is any five adjacent codes, plus or minus 2 codes
around some centre, and for boost any three adjacent codes. Each window keeps the lowest and
highest code since it began, and restarts at the current code when they lie further apart than
the band allows. At the reset shifts this is 512 votes (about 128 words) for the
threshold and 4,096 votes (about 1,024 words) for boost. We count votes, not steps, because a
loop can settle without moving. With a clean PRBS7 pattern and a large post-cursor, the
threshold sits between the two groups of +1 levels, where the votes of a pattern period cancel
exactly and the accumulator never reaches a step. A boost pushed against code 0 or 15 also
settles, since an end code can be the best one, and raises the end flag described below.

The bands are not tied to a centre because about four words of votes are in flight when the
code steps. Where the front end compresses every +1 bit to nearly one level, all threshold votes
have one sign until the code crosses that level, so the code swings over about four codes. A
window centred on the code that left it would restart on every swing (design note
logic-threshold-settle). A boost dither over three codes would do the same if the window
happened to start at one end of it.

In CHECK an errored word restarts the 4,096-word window. It costs a try only if the last failed
try was at least four words earlier, because a bit error in the last seven bits of a word marks
two words and the flag pipeline is two words deep.

In LOCKED the sequencer keeps the checker's errored flags of the last 64 words in a shift
register with a running count. Each word the newest flag is added and the flag of the word 64
before is dropped, so the count always covers the last 64 words, whatever their alignment. When
it reaches 32, LOCKED fails with cause 7. The window is empty on entering LOCKED and counts
words in LOCKED only. The rule is there for a dead or lost line on a part whose sampler offset is
small. The sampler then decides the line's noise, the words keep showing transitions, and nearly
every one of them is errored. A word without a transition is always errored as well, since an
all-zero word counts as errored and an all-one word breaks the recurrence. So a line that stops
switching fails LOCKED at its 32nd errored word, before the 64-word run without transitions
ends, and with the present checker cause 5 never comes first.

Boost is pushed against an end when its accumulator asks for a step beyond code 0 or 15. Sixteen
such pushes without a step back set the flag boost_at_end in the status register, counted as
the threshold's end detection counts them. We chose sixteen because a best code inside the range
turns the loop back off the end within a few steps, while a channel beyond the CTLE's reach
pushes on nearly every step. At code 0 the flag can also rise on fast silicon when cold, where
the first ctle stage's compression turns the vote towards less boost at every code, so there it
is no sign of a fault. Where every vote agrees, the flag rises 16 steps' worth of votes
after boost reaches the end, about 256 words at the reset shift. The flag is only status.
Training and LOCKED go on, because a link beyond the CTLE's reach may still be open at code 15.
The flag clears when boost steps off the end, on reset, and in RESET, so a restart or a cleared
enable clears it. It holds through FAILED and a frozen boost, and it may rise in CHECK or LOCKED
as well as in BOOST.

=====  ===========================================================================
Cause  Meaning
=====  ===========================================================================
0      none
1      threshold time-out, not settled in 65,536 words
2      boost time-out, not settled in 262,144 words
3      three CHECK tries failed
4      threshold held at an end: 16 steps pushed past code 0 or 63 without a step back,
       in any state where the threshold loop runs
5      no transition in 64 words in a row while LOCKED
6      no signal, DETECT timed out
7      32 errored words in the last 64 while LOCKED
=====  ===========================================================================

A threshold stuck at an end means the +1 level is outside the DAC's range. The boost vote then
reduces to d[k-1], which averages zero, so training must stop there. Sixteen pushes fail it
well before a settle window of 64 steps' worth could pass it as settled.

PRBS7 checker
-------------

The checker predicts every word bit from the bits six and seven places before it, by the
recurrence b(i) = b(i-6) XOR b(i-7) of x^7 + x^6 + 1, and takes the first seven predictions from
the previous word's last bits. It needs no seed and locks to any PRBS7 phase at once. A word is
errored when any prediction fails, or when it is all zero, which the recurrence alone would
pass. One wrong bit marks one word, or two when it falls in the last seven bits of a word. The
reduction runs over two registered stages (sixteen groups of eight bits, then the flag), so the
flag for a word appears two word clocks after the word.

The errored-word and word counts saturate at 2^32 - 1. They are cleared in RESET and on
entering CHECK from BOOST, and they count in CHECK and LOCKED.

Registers
---------

Registers are 32 bits at byte addresses. Reads are decoded in the APB setup phase and come from
flops in the access phase. pready is always high. An address that is not listed, an unaligned
address, or a write to a read-only register completes with pslverr and changes nothing.

=======  =======  ======  =====  ===========================================================
Address  Name     Bits    Reset  Field
=======  =======  ======  =====  ===========================================================
0x00     control  0       1      enable
                  1       0      freeze_boost, holds boost in LOCKED (test only)
                  7:4     3      threshold step shift
                  11:8    6      boost step shift
                  12      0      restart training (write 1, reads 0)
0x04     status   2:0     0      state
                  6:4     0      failure cause
                  8       0      boost_at_end, boost pushed against code 0 or 15
0x08     codes    3:0     8      boost (read only)
                  13:8    32     threshold (read only)
0x0C     start    3:0     8      boost start code
                  13:8    32     threshold start code
0x10     errored  31:0    0      errored words counted by the PRBS7 checker (read only)
0x14     words    31:0    0      words checked (read only)
=======  =======  ======  =====  ===========================================================

Reset
-----

reset sets every flop of the word clock domain, the divider and both synchronisers at once.
The capture flops carry data only and have no reset. Every register that reads them is held
in reset until they have been loaded twice after release. After reset, word, prdata and the
counts are 0, boost is 8, threshold 32, state RESET, pslverr 0, pready 1 and word_clk 0.

The resets act on a rising edge of reset in simulation. A simulator that starts with reset
already high sees no edge, and the word clock domain would then stay unknown, so benches raise
reset after time 0.

Timing
------

The TSPC outputs change after the rising edge of clk250, so the capture flops take them on the
falling edge, half a cycle (2 ns) later. The word clock is a flop output and must be declared as
a clock generated from clk250, divided by 2. Its rising edge follows a rising edge of clk250,
so the capture flops, which change on falling edges, give the word clock domain 2 ns of setup
and 2 ns of hold. The word clock tree's insertion delay must therefore stay well under 2 ns
beyond clk250's. In the routed block it arrives 1.0 to 1.5 ns after clk250 at slow, and the
crossing from clk250 to word_clk keeps 0.78 ns of hold slack (``doc/flow.rst``). word_reset
drives nearly 900 flops and is buffered by the flow.

The pre-layout check in ``tests/test_rtl_synth.py`` maps the RTL with Yosys onto the slow
Liberty (1.08 V, 125 C), with ABC's delay target at 8 ns, and runs OpenSTA with ideal clocks, no
wires and a 5% derate. It does not check reset recovery, because the reset nets are not buffered
before the flow. The figures below were printed by ``build/venv/bin/python3 -m pytest -q -s
tests/test_rtl_synth.py --basetemp build/runs/rx_logic_synth/after`` (pre-layout netlist).

=============  =====  ==========  =============================================================
Clock group    Check  Slack (ns)  Worst path
=============  =====  ==========  =============================================================
clk250         setup  1.81        data_in to a capture flop, no input delay, half cycle
clk250         hold   0.29
word_clk       setup  1.55        capture flop to pair register, 2 ns window
word_clk       hold   0.11
=============  =====  ==========  =============================================================

The longest path inside the word clock domain runs from the threshold code through its dither
window to the window's vote count and arrives at 5.57 ns of the 8 ns period. The errored-word
window's path, from its count through the next-state logic to the state register, arrives at
3.69 ns.

Verification
------------

These runs were made on the RTL as it stands, with Icarus Verilog 13.0, Verilator 5.046, Yosys
0.69 and OpenSTA 3.1.0:

* ``verilator --lint-only -Wall`` and ``iverilog -g2012 -Wall`` on rtl/ give no warning.
* ``tests/test_rtl_synth.py`` maps onto the typical Liberty (1.20 V, 25 C) with no latch, no
  unmapped cell and no undriven output: 4,099 cells, 875 of them flip-flops, in the run named
  under Timing. A deliberately flawed top with a latch and an undriven output is refused.
* ``benches/logic/reset_test.py`` holds reset for 58 ns with unknown data inputs, releases it
  and runs to 12 us with bus traffic, sampling every output each 0.5 ns. It prints
  ``reset_unknown_outputs = 0``. A copy with the threshold left out of its reset gives 1.
* ``tests/test_rtl_units.py`` checks the word against the serial bits (random bits, and a
  pattern on stream 15 alone that a copy taking stream 15 in its own slot fails), the checker
  (one flipped bit in mid-word gives one errored word, in a word's last bits two, all-zero
  words all count), and training on a toy channel in ``benches/logic/training_test.sv``. From
  boost 0 and from boost 15 the first four steps go towards the toy's best boost (10.5) and
  LOCKED holds 10 or 11 with boost_at_end clear. With the toy's best boost at 25 or at -12,
  LOCKED holds code 15 or 0 with the flag set, and a restart clears it. The toy also gives
  failure causes 3, 4, 6 and 7, and a line that goes quiet in LOCKED fails with cause 7 after
  36 words.
* The same file drives ``rx_sequencer`` alone with forced flags in LOCKED
  (``benches/logic/sequencer_test.sv``). 31 errored words in 64 hold LOCKED and 32 fail it at
  the 32nd. 32 errored words across a 64-word boundary fail it, and 124 errored words in 256
  with no more than 31 in any 64 do not. Random flags fail it at the word that a sliding
  reference in the test gives, errored words in THRESHOLD and BOOST or before a restart do not
  count, and 64 words without transitions or errors still give cause 5.
* ``benches/logic/adapt_test.sv`` drives ``rx_adapt`` alone so that each event asks for exactly
  one boost step. At code 15 and at code 0 the flag is clear after 15 pushes and set after the
  16th, and one step off the end clears it. A step back restarts the count, and the
  sequencer's clear and the start code's load clear the flag.
* The printouts of both benches are parsed line by line, and a garbled, short or missing
  printout fails.

The threshold and boost time-outs (65,536 and 262,144 words) were not simulated in Icarus,
since they take minutes there. The logic bench (``doc/logic_bench.rst``) closes the logic around
the slice model. Built with ``cmake -S model -B build/model_rtl`` and run as
``benches/logic/logic.py --tool build/model_rtl/quillane-logic-bench --out
build/runs/logic_rtl_repairs``, it printed ``failures = 0`` and ``cases = 12`` on this RTL (model).
In its lost-link cases, at sampler offsets from 0 to 5 noise sigma of each sign, LOCKED failed
with cause 7 at 36 words after the line went quiet, and the case beyond the CTLE's reach locked
at code 15 with boost_at_end set. The same run listed ``compressed_failures = 10``, which
concern the settle point (``doc/logic_bench.rst``). With ``tests/faults/boost_sign.patch``
applied in a copy of the tree with the final bench (``build/runs/logic_bench_boost_sign``) it
printed ``failures = 20``, every boost check and every check that boost_at_end stays clear
among them. These runs do not include placement, clock tree or routing, which
``doc/flow.rst`` covers.
