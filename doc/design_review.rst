Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked
concrete cases through it. A second review of the plan and the specification added four cases
(S1 to S4). Each finding below held for the plan as written. The table gives the failing case,
how bad it is, what we changed, and the test or run that now covers it. Where the covering part
is not built yet, the row says so and the part is on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The model's error estimate took Q(abs(y)/sigma), so a +1 bit pushed to -20 mV by ISI
       counted as about 1e-40 instead of a certain error, and the sampler offset was left out.
       A closed eye could print a log10 error rate of -14.
     - Blocks the ramp rows
     - Each bit adds Q((b (y - v_os) - w/2) / sigma) with the sent bit, the offset and the
       sensitivity window, and the margin is signed.
     - Not covered in this release. The model and its unit tests (a closed eye, an offset of
       half the eye height of either sign, a margin that turns negative) come with the next
       release, and the model is on the pending list.
   * - R2
     - A 0.3 UI eye at the hot end of the slow ramp leaves about 0.10 UI a side after the
       stated jitter, short of the 0.15 UI ramp margin before any offset or phase drift.
     - Blocks ramp_margin at slow
     - The slicer-input target is a noiseless PRBS7 eye of 0.5 UI and 60 mV at slow and 85 C,
       with the data sampler offset at most 8 mV at three sigma. One fixed sampling phase is
       chosen over all three corners' ramps.
     - Partly. The offset bench holds the sampler offset (16 mismatch samples). The eye at
       slow and the phase sweep over the model's ramps come with the next release.
   * - R3
     - 100 nF per side holds its charge for about 10 us, so a transmitter that starts on a data
       level leaves about 240 mV frozen on the coupling for the whole run.
     - Blocks the PRBS rows
     - The bench transmitter holds zero differential through the operating point and the
       pre-roll, then sends balanced PRBS7. No deck uses uic.
     - The lane prints ``pad_mean_mv`` over the compared bits, held to +-5 mV by the
       project's row ``pad_mean``. The row is open while the whole lane finds no operating
       point. Partial lanes gave 1.8 and 1.9 mV.
   * - R4
     - With the pad common mode at vcc - 0.8 V the first CTLE pair sat at 1.8 V Vce on peaks
       (1.87 V at fast), and the second stage's switches had about 0.05 V of overdrive at slow.
     - Blocks peaking at slow and the device rating
     - vtcm is 0.8 vcc, within 26 mV of vcc - 0.5 V at every corner, both stages take
       their input at that level, and the codes are shifted to vcc for the switches.
     - The ctle bench prints the largest and least Vce and the least switch overdrive at every
       corner, held by the project's rows ``ctle_vce_max``, ``ctle_vce_min`` and
       ``ctle_overdrive``.
   * - R5
     - The 1 GHz and 250 MHz CMOS clocks had no driver for their 0.41 pF of pins and wire, and
       the benches carried a tenth of that load, so both passed while the slice would fail.
     - Blocks the word
     - A clock_driver for each CMOS clock. Both nets carry the whole slice's clock load in the
       lane and in the tspc bench.
     - The tspc bench at every corner (met), and the lane (open).
   * - R6
     - The block budgets summed to about 125 mW, not 150 mW, and the rule for the TSPC stages
       that the lane leaves out missed their clock power.
     - Cosmetic
     - The sum is about 130 mW with the clock drivers, the lane carries the whole clock load,
       and the energy adds fifteen times the demux-less-flop power from the same corner.
     - The lane's ``energy_pj_per_bit`` at typical (open with the lane). Two partial lanes
       give an estimate of about 7.4 pJ/bit.
   * - S1
     - The odd sample leaves the slicer bank one half period late through its extra latch, so
       the aligned pair is (odd, even) with the odd bit earlier. Read even-first, the word is
       built b2 b1 b4 b3, the error loop uses the wrong d[k-1] and the PRBS7 check never locks,
       while the lane, which compares streams one by one, still passes.
     - Blocks training
     - One stream table (``doc/stream_map.rst``), in which the path with the extra latch
       carries the earlier bit. The lane rebuilds the serial sequence across all 16 streams in
       that table's order and searches only the serial offset.
     - The demux bench's ``errors`` against the table at every corner (project row
       ``demux_errors``, met), and the lane's ``errors``, which use the same table (open with
       the lane). rx_logic and the model take the same table when they are built.
   * - S2
     - One 250 MHz net clocks the TSPC load flops and rx_logic. TSPC outputs move about 0.1 ns
       after the edge, while rx_logic's flops see the edge about 0.3 ns late through their
       tree, a hold race that a default 20 % input delay hides.
     - Blocks the word
     - rx_logic captures the 68 bits on the falling edge of the 250 MHz clock, with input
       delays set to the least and most TSPC output delay measured at each corner.
     - Not built yet. The rule stands in rx_logic's pending row, and the tspc bench prints
       the TSPC output delays that the constraints will use.
   * - S3
     - The phase of the 1 GHz TSPC clock against the rank-3 data was not defined. Data and
       clock pass one converter each, and the clock also its driver, so the TSPC edge trailed
       the data by only 50 to 150 ps of a 1000 ps bit, while the benches compared bits ahead
       of the TSPC flops.
     - Blocks the word
     - The TSPC clock is rank 3's q output inverted, which puts its edge 0.34 to 0.45 of a bit
       from the data edges at the TSPC flops (``doc/demux.rst``). The tspc bench takes its
       data-to-clock delay (355 ps) from the demux tree, and the lane counts stream 0's TSPC
       outputs.
     - The tspc bench's ``capture_margin`` at every corner with the demux tree's clock delay
       (project row ``tspc_capture``, met at 0.34 to 0.45), and the lane's ``errors_tspc``
       at every corner (project row ``tspc_lane``, open with the lane).
   * - S4
     - A link that goes quiet after DETECT reads all zeros. No sample has d[k] = +1, so both
       loops stand still inside their dither windows, and all zeros satisfy the PRBS7
       recurrence, so the sequencer reports LOCKED on a dead link.
     - Blocks training
     - An all-zero word counts as errored, THRESHOLD and BOOST need a least number of loop
       updates before they can be left, and LOCKED reports loss of transitions.
     - Not built yet. The rules stand in rx_logic's pending row, and the sequence is a case of
       the logic's bench when it is built.
