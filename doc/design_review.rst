Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked
concrete cases through it. A second review of the plan and the specification added four cases
(S1 to S4). Later reviews of release 0.1 (D1 to D13) and of the plan of release 0.2 (M1 to M6)
follow in tables of their own, and so do the reviews of releases 0.2 and 0.3 (V1 to V9), of
the plan of release 1.0 (P1 to P5) and of the release 1.0 documents (W1). Each finding below
held for the plan or tree as written. The table gives the failing case, how bad it is, what we
changed, and the test or run that now covers it. Where the covering part is not built yet, the
row says so and the part is on ``signoff/pending``.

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
     - The model's unit tests (``model/tests/test_error_rate.cpp``): one wrong-sign bit in a
       PRBS7 period gives at least 1/127, an offset of half the eye height of either sign gives
       0.5 at the decision, and the margin turns negative when the eye moves off the phase.
   * - R2
     - A 0.3 UI eye at the hot end of the slow ramp leaves about 0.10 UI a side after the
       stated jitter, short of the 0.15 UI ramp margin before any offset or phase drift.
     - Blocks ramp_margin at slow
     - The slicer-input target is a noiseless PRBS7 eye of 0.5 UI and 60 mV at slow and 85 C,
       with the data sampler offset at most 8 mV at three sigma. One fixed sampling phase is
       chosen over all three corners' ramps.
     - The offset bench holds the sampler offset (16 mismatch samples), the model bench prints
       its ramp margin at every corner (row ``ramp_margin``), and ``make phase`` sweeps the bench
       phase over the three corners' ramps and writes ``benches/clock_phase.txt``.
   * - R3
     - 100 nF per side holds its charge for about 10 us, so a transmitter that starts on a data
       level leaves about 240 mV frozen on the coupling for the whole run.
     - Blocks the PRBS rows
     - The bench transmitter holds zero differential through the power-up and the pre-roll,
       then sends balanced PRBS7. The lane starts from a power-up with uic, and each coupling
       capacitor holds its settled charge from the first time point through a source in series
       with it on the board side.
     - The lane prints ``pad_mean_mv`` over the compared bits, held to +-5 mV by the project's
       row ``pad_mean`` at every corner.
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
     - The tspc bench at every corner and the lane at every corner.
   * - R6
     - The block budgets summed to about 125 mW, not 150 mW, and the rule for the TSPC stages
       that the lane leaves out missed their clock power.
     - Cosmetic
     - The sum is about 130 mW with the clock drivers, the lane carries the whole clock load,
       and the energy adds fifteen times the demux-less-flop power from the same corner.
     - The lane's ``energy_pj_per_bit`` at typical, against the specification's 18 pJ/bit.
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
       ``demux_errors``), and the lane's ``errors``, which use the same table. rx_logic and the model take the same table when they are built.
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
       (project row ``tspc_capture``), and the lane's ``errors_tspc`` at every corner (project
       row ``tspc_lane``).
   * - S4
     - A link that goes quiet after DETECT reads all zeros. No sample has d[k] = +1, so both
       loops stand still inside their dither windows, and all zeros satisfy the PRBS7
       recurrence, so the sequencer reports LOCKED on a dead link.
     - Blocks training
     - An all-zero word counts as errored, THRESHOLD and BOOST need a least number of loop
       updates before they can be left, and LOCKED reports loss of transitions.
     - Not built yet. The rules stand in rx_logic's pending row, and the sequence is a case of
       the logic's bench when it is built.

Review of release 0.1
---------------------

Release 0.1's blocks, benches and tree were then read as at a design review, each reader
taking one view (the lane's start-up, the circuits and benches, the tree as a new user finds
it). The findings below are D1 to D13.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - tspc_divider's reset was synchronous, but reset also holds divider_rank3, so clk1g stands
       at 0 V and the reset never acted in the slice. The word boundary was one of four at
       random, and the TSPC dynamic nodes floated on leakage while the clock stood still.
     - Word boundary random at every corner
     - A weak keeper on tspc_flop's dynamic node, and a reset that acts with the clock stopped
       (``design_notes/cmos-tspc-floating-node.rst``, ``cmos-divider-reset.rst``).
     - The tspc bench holds its 1 GHz clock still through reset and prints the edges from
       release to the first 250 MHz edge and the worst node level before release, held by the
       project's rows ``tspc_release_phase`` (exactly 2) and ``tspc_hold_level``, at every
       corner.
   * - D2
     - The dividers' dummy npn13G2V had its base at vss and its emitter near 1.6 to 1.7 V under
       reset, past the least BVEBO of 1.0 V, and the model cannot show breakdown.
     - Reliability risk at every corner
     - The steering base now swings between vcc and vdd, the dummy's base sits at vdd, and a
       resistor in series with the steering emitter lowers the tail under reset
       (``design_notes/clocking-steering-reverse-veb.rst``).
     - The clocks bench prints the largest reverse Veb of every divider HBT through reset, a
       reset while running and a second release. The project's row ``divider_veb_reverse``
       holds it at 0.5 V or less (0.32 to 0.44 V over the corners).
   * - D3
     - The rl bench left out the 12 fF per side of pad wire that rx_analog carried. With it the
       slow corner's return loss fell from 8.62 to 8.33 dB.
     - Return-loss margin halved at slow
     - The wire sits inside input_termination, so the rl bench, the ctle bench and the lane all
       carry it (``design_notes/frontend-pad-wire.rst``).
     - The rl bench at every corner (8.33 dB at slow against the specification's 8 dB).
   * - D4
     - monotonic_codes counted steps that do not fall anywhere in the sweep, so a dead boost0
       still scored 16 and alternating peaking scored 8.
     - A broken boost DAC could pass
     - The figure is the longest run of consecutive codes that each rise by at least 0.05 dB,
       computed by ``tools/frontend/peaking.py`` (``design_notes/frontend-monotonic-count.rst``).
     - Unit cases with known counts for a flat pair, alternation, a dip and off-by-one cases,
       and the ctle bench at every corner (16 codes).
   * - D5
     - The tspc bench used 4.9 fF a clock pin and the lane 6.7 fF, so the bench's clock nets
       were about 20% light.
     - Risk at slow, where the capture margin is least
     - One figure for the whole slice in ``benches/parts/clock_load.spice``, used by both
       benches, and clock_driver resized for the 0.56 pF net
       (``design_notes/cmos-clock-load.rst``).
     - The tspc bench measures the pin's charge per edge at every corner, and the project's row
       ``tspc_clock_pin`` holds the file's figure at or above it. The capture margin at slow
       is 0.33 with the full load.
   * - D6
     - The demux bench drove rank 1 from ideal sources with typed-in delays and loaded the
       streams with capacitors.
     - Margin rows could be judged on the wrong timing
     - The bench drives rank 1 from the real slicer_bank through the real clock_buffer and
       loads every output with its cml_to_cmos, started by a power-up with the clock at 18 ns.
       Some other starts stop with "timestep too small" at slow, with no circuit fault found
       under it (``design_notes/demux-extracted-slicer-timestep.rst``).
     - The demux rows at every corner, and the project's row ``demux_capture`` on the
       converters' outputs.
   * - D7
     - The offset row judged only the even sampler, and its +-10 mV ramp voided a sample
       between 10 and 12.5 mV.
     - Risk
     - A +-20 mV ramp, and ``offset_mv`` is the worse of the two data samplers in each sample
       (``design_notes/slicer-offset-ramp.rst``).
     - The offset bench's 16 mismatch samples at typical under the specification's
       slicer_offset row, and unit tests of the choice of the worse sampler.
   * - D8
     - ctle_stage put the fT peak at 1.9 mA per emitter unit against the tables' 2.5 mA, and
       bias_generator called its diode 1 kohm where gm/ID gives 2.1 kohm.
     - Cosmetic
     - The comments now quote the tables. No size changed for it.
     - Read against ``tables/``.
   * - D9
     - CI installed Python packages into the distribution's Python, which refuses them, never
       installed ngspice, and stopped before printing the pending list when signoff failed.
     - CI fails on a fresh machine
     - A virtual environment under ``build/``, apt packages installed where missing, and the
       pending list printed after any failure (``design_notes/build-python-environment.rst``).
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - D10
     - ``make plots`` did not redraw the committed plots, and the eye came from a hand run with
       CMOS stand-ins that its title did not state.
     - Plots could not be reproduced
     - Every plot is redrawn by ``make plots`` from runs in the tree, with a title that says
       schematic and what was on transistors.
     - ``make plots``, and the plot scripts' own tests on synthetic runs.
   * - D11
     - Two files named a run folder and a note by a person's role, README.md and
       ``doc/frontend.rst`` disagreed on the same rows, several figures came from hand decks
       outside the tree, the lane printed two settings as figures, one ctest read only the
       printout, and one test named a machine path.
     - Cosmetic to moderate
     - The names are gone, every figure names its run, the lane prints its settings apart from
       its figures, the ctest checks the exit code too, and the test fails without PDK_ROOT.
     - Reading the tree, and the ctest cases that check the check.
   * - D12
     - The whole lane had no DC operating point. The first Newton iterations gave an HBT's
       self-heating node a NaN, the TSPC nodes were set by leakage alone, and one 100 uA diode
       charged about 15 pF of tail gates, so a power-up needed about 0.1 us.
     - Blocked every lane row
     - D1, stronger bias line diodes with a start-up aid on each line, and a lane deck that
       starts from a power-up with the coupling's settled charge
       (``design_notes/lane-bias-startup.rst``, ``lane-operating-point.rst``).
     - The lane at every corner, printing ``bias_settle_ns`` and ``pad_mean_mv``, held by the
       project's rows ``bias_settle`` and ``pad_mean``, with the specification's lane rows. The
       lines settle 12 to 15 ns after power-up, not the few nanoseconds the architecture asks
       for. Eight start-up aids were tried (``design_notes/lane-bias-startup.rst``) and the
       target stays on the pending list as ``bias_startup``.
   * - D13
     - At slow, codes 0 to 6 add about 2.4 dB together while each top code adds 1.2 to 1.7 dB,
       so the dither in LOCKED toggles peaking by up to about 1.5 dB near the settling point.
     - Risk for the ramp margin
     - None. The ramps show the cost is small.
     - The model bench prints ``ramp_cold_dither_cost_ui`` and ``ramp_hot_dither_cost_ui``, the
       least margin with boost frozen less the least margin with boost adapting.

Review of the release 0.2 plan
------------------------------

The plan for the logic, the model, training and the corners was read against the
specification and release 0.1 before it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A linear model of the CTLE, while stage 2 limits near +-290 mV and the linear cascade at
       fast would give about +-350 mV at code 15. The model's eye could not fall within 20% of
       the transistors', and a threshold stuck at code 63 makes the boost update average zero.
     - model_height at every corner, training at fast
     - A linear response followed by a static compression per code and temperature, fitted
       from a DC sweep of the front end on transistors.
     - The lane prints ``mean_one_mv`` and ``model_mean_one_mv`` beside the eye comparison, a
       threshold stuck at either end is failure cause 4, and the logic bench's
       ``linear_front_end`` case ends in it (``doc/logic_bench.rst``).
   * - M2
     - The model's sampler offset would have been the corner's systematic offset (about
       0.65 mV), not the 3 sigma that the budget counts.
     - Ramp rows judged on a nominal part
     - The model bench runs 16 fixed-seed mismatch samples at its corner and applies
       abs(mean) + 3 sigma of the worse data sampler with both signs.
     - The model prints ``model_offset_mv`` with its noise and jitter, and the block runs print
       the mean and sigma behind it (``doc/model_parameters.rst``).
   * - M3
     - Nothing checked the model's sampling instant against the transistors'. Leaving out the
       pad's pole or the slicer's delays moves it by 5 ps or more, 0.08 UI of margin.
     - ramp_margin at slow
     - The front end's response is taken from the pads, and the clock delay and aperture from
       transients at -25, 25 and 85 C.
     - The lane prints ``sampling_less_centre_ps`` and ``model_sampling_less_centre_ps``, and
       the project's row ``sampling_match`` holds their difference within 2 ps. The model
       first missed it, because its eye opened 4 to 6.5 ps early on the left. It now takes the
       channel at the pads with the receiver in place and applies the first ctle stage's
       compression ahead of the response, and the row is met
       (``design_notes/lane-sampling-instant.rst``).
   * - M4
     - The lane's boost code would have been whatever the dither held when training stopped,
       so the eye rows at slow could flip with no circuit change.
     - Eye rows at slow
     - The model lists the codes visited in LOCKED and the lane runs the one with the smallest
       model eye.
     - The lane prints the list and the choice with each model eye.
   * - M5
     - The listed logic cases need not catch an inverted boost update, since at fast a start
       at code 14 or more ends inside the correct loop's own dither.
     - The logic fault could pass
     - Every adapting case checks the settled boost within one code of the case's best code
       from a sweep of the model's eye, and at typical one case starts at code 0 and one at 15.
     - The logic's bench, which counts the best code by the widest model eye, and the planted
       fault ``boost_sign``, which the bench catches in every adapting case.
   * - M6
     - The CTLE limits at the slicer input, so the sign-sign boost loop reads compressed ISI
       and can drift to more boost than the eye wants.
     - Risk for the continuous adaptation
     - Keep the front end linear up to the +1 level, or show on the compressed model that the
       loop settles within one code of the eye-optimal code at every corner and temperature.
     - The logic bench's check of the settled code on its compressed test model, and on the
       corner's own block runs the model bench's ``boost_from_best_codes`` at -25, 25 and 85 C,
       held within one code by the project's row ``settled_boost``. With the first stage's
       compression ahead of the response the loop settles at the tallest eye, two to four
       codes below the widest, the opposite of the drift feared here. The row is missed and
       stands on the pending list with its attempts
       (``design_notes/logic-boost-settle-point.rst``).

Review of releases 0.2 and 0.3
------------------------------

The landed tree of release 0.3 was read in three views side by side: the circuits and benches
with short block runs, the model, logic and their benches with a synthesis of rx_logic, and a
whole ``.ci/run`` on a clean clone. Rows V1 to V3 belong to the logic repairs of release 1.0,
and V4 and V7 to its AMI model and datasheet. Where the covering part is not built yet, the
row says which part will cover it, and that part stands on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - LOCKED is left only on a stuck threshold or 64 words without a transition. On a part
       whose sampler offset is small, noise on a dead line makes transitions, so a link lost
       after lock stayed LOCKED for 200,000 words with every word errored.
     - High, the status register lies on a real failure
     - LOCKED fails with a cause of its own when errored words reach 32 in any 64.
     - The logic bench's quiet cases (quiet_link, quiet_after_detect, link_lost), each run at
       the part's offset stepped from 0 to 5 noise sigma of each sign with its expected state
       and cause (spec row logic_failures), and the sequencer's unit test of the 64-word window
       in ``tests/test_rtl_units.py``. A lost link now fails LOCKED with cause 7 about 36 words
       after the line goes quiet at every offset (``doc/logic_bench.rst``).
   * - V2
     - The boost vote keeps counting while the code sits at 0 or 15, so BOOST is left and
       nothing tells the host that the channel is beyond the CTLE's reach.
     - Medium
     - A status flag, boost at its end, after a stated number of pushes against an end code.
       It is a flag and not a failure, because a link may still be open at code 15.
     - The flag sets after 16 pushes (STATUS bit 8). The logic bench's beyond_reach case (the
       trace's loss doubled) expects it set, and the adapting cases expect it clear in LOCKED
       (spec row logic_failures). ``tests/test_rtl_units.py`` drives the adaptation alone
       through 15 and 16 pushes at each end.
   * - V3
     - The logic bench's parameter sets carry no compression of the first ctle stage, so the
       bench passes a loop that the model bench on real block runs puts 2 to 4 codes from the
       widest eye, and settled_boost judges against the widest zero-crossing eye rather than
       the 1e-12 margin that the ramp rows judge.
     - Medium
     - Compressed parameter sets beside the existing ones, judged by margin (P3), and a project
       row ``settled_margin`` on the model bench beside ``settled_boost``.
     - The logic bench's cases on the compressed sets (compressed_typical, compressed_slow),
       printed as compressed_failures and listed on ``signoff/pending`` while they miss, and
       the project row ``settled_margin`` on the model bench. Both miss at present, and
       ``settled_boost`` stays printed and on ``signoff/pending``
       (``doc/design_notes/logic-boost-dither-margin.rst``).
   * - V4
     - On the specified trace freezing boost costs almost nothing (0.284 against 0.284 UI at
       typical), because rsil's temperature coefficient tracks the trace's loss. A synthetic
       trace 1.5 times as long showed the difference (0.219 against 0.059 UI).
     - High for the product's claim, none for a row
     - A reach scan on the model over traces scaled in length, with boost adapting and
       frozen, plotted in the datasheet as margin against loss at 8 GHz.
     - Not built yet. ``make reach`` and its recorded run and plot come with the datasheet
       (``datasheet`` on ``signoff/pending``).
   * - V5
     - CI took about 100 of its 120 minutes, most of it the model's block runs at 2,000 to
       2,200 CPU s a corner, made nine times a run, so the flow and the AMI bench could not be
       added.
     - High
     - The channel at the pads by an AC sweep per temperature and an inverse FFT in place of
       twelve transients. The slicer bank's neutralizing npn13G2 with base tied to emitter,
       which kept every front-end operating point from converging by Newton's method, are
       replaced by cap_cmim, so one seeded start per temperature serves all 16 codes.
     - The model bench prints ``block_runs_cpu_seconds`` and its split by run kind at every
       corner, ``make channel-check`` compares the AC pulse with a transient
       (``design_notes/model-channel-ac.rst``), and the README records the clean-clone CI time
       (``design_notes/slicer-neutralization-convergence.rst``).
   * - V6
     - The slicer bank's clock level shift leaves the latches 158 mV of the buffer's 358 mV at
       slow, falling at 3 mV/ps, and the latch tails at 0.38 to 0.43 V Vds at slow (0.21 to
       0.25 V at slow process and -25 C), at the bias unit's compliance.
     - High for robustness, no row fails
     - Drive the slicer's clock pairs at the level they need from the clock buffer instead of
       followers and a 1 kohm shift, then choose the phase again. This comes after
       release 1.0.
     - The slicer_bank configuration prints ``clock_swing_latch_mv``,
       ``clock_fall_slope_mv_ps`` and ``tail_vds_min_v`` at every corner, and the pending
       row ``slicer_clock_follower`` names the tail headroom.
   * - V7
     - With vcc up and vdd down, the threshold DAC's lv switches saw about 1.5 V drain-source
       (dac_gate at vcc, the hv units' sources floating up to about 1.6 V).
     - Medium, a reliability risk under an unstated supply order
     - Every DAC switch is an sg13_hv_nmos, drawn so in the slicer bank's layout.
     - A power-up run in each supply order printing the largest voltage across any sg13_lv
       device (``design_notes/slicer-dac-supply-order.rst`` records the hand run).
       The recorded runs and the datasheet's statement of the supply order come with the
       datasheet.
   * - V8
     - Forward base-collector bias above 0.3 V is wider than the pending row stated: the error
       decimator's 4 GHz latches 0.362 V, rank 1's demux 0.355 V and divider_rank2 0.348 V at
       slow, divider_rank1's i latch 0.357 V at fast.
     - Low to medium
     - The pending row names every block and corner over 0.3 V. A swing set by a replica bias
       or a 250 mV tree follows later, which also saves power.
     - The clocks and demux benches print ``vbc_forward_max_v`` of a conducting HBT at every
       corner, and the pending row ``latch_vbc`` lists each block and corner over 0.3 V.
   * - V9
     - Documents, design notes and a deck writer cited hand-run folders named after a role.
     - Cosmetic, against the project's own rules
     - Hand-run folders are named after what they hold, and every figure in a document
       comes from a bench or a make target, or is dropped.
     - The tree cites no such folder, and each remaining hand-run figure names the command
       that repeats it.

Review of the release 1.0 plan
------------------------------

The new parts of the plan (the lock-loss rule, the boost-end flag and the quiet cases,
settled_margin, the CI budget, the IBIS-AMI model and IBIS file, and the logic flow) were read
against the specification, with cases worked by hand and nothing simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - An AMI library that samples at the bench's phase plus the clock path's delay sits on
       the crossing for a board channel half a UI longer than the project's trace, so CHECK
       fails on an open channel. A 2 mm package path alone uses more than 0.15 UI.
     - High
     - The library finds the eye centre over a first span with the loops held, samples there
       plus an In parameter's offset in UI, and reports the instant in params_out.
     - Not built yet. The ami bench's second case, the pad wave delayed by half a UI, must
       still lock (``ami`` on ``signoff/pending``).
   * - P2
     - A library carrying committed block-run results keeps old responses after a circuit
       change, slow and fast are checked by nothing, and C_comp at slow can be the largest, so
       slow-as-min would put min above typ.
     - High
     - Nothing generated is committed. ``make ami`` builds the library, its .ami and the IBIS
       file from block runs at the three corners. C_comp's min and max are the extremes over
       the corners, and the I-V tables' min and max columns the slow and fast corners.
     - Not built yet. The IBIS test reads the file with pyibis-ami's parser and checks
       min <= typ <= max for C_comp and the clamp tables' slope near vtcm, and a test loads
       the library at each corner and expects LOCKED (``ami`` and ``ibis`` on
       ``signoff/pending``).
   * - P3
     - settled_margin as first planned compared code numbers on a flat figure and judged the
       window's width, while the ramp rows judge the distance from the fixed instant to the
       nearer 1e-12 crossing, which moves with the CTLE's delay.
     - Medium to high
     - Every code visited in LOCKED over the stated span must give a margin at the fixed
       instant within 0.02 UI of the best of the 16 codes.
     - The project row ``settled_margin`` (model bench at -25, 25 and 85 C) and the logic
       bench's compressed cases, which judge every visited code by its margin at the fixed
       instant. Both are on ``signoff/pending`` while they miss.
   * - P4
     - Quiet cases at zero offset and at three-sigma mismatch miss a part whose offset sits a
       few noise sigma from zero, where ones arrive about once in four words.
     - Medium
     - The quiet cases step the part's offset from 0 to 5 noise sigma of each sign.
     - The quiet cases of V1, at offsets 0 and 1 to 5 noise sigma of each sign, whose
       expected outcomes follow from the chance of a one per bit (``doc/logic_bench.rst``).
   * - P5
     - The CI budget did not add up: the lane's transient costs 1,600 to 2,000 CPU s, so one
       lane bench takes 35 to 40 minutes on its own core, the ami bench adds a tenth set of
       block runs and its own transistor run, and 30 minutes can't be reached while one bench
       takes 40.
     - Medium
     - The budget counts ten block-run sets plus the fault's three at about 500 CPU s each,
       the ami bench uses the lane deck cut after the slicer bank, CI aims at 45 minutes, and
       the lane transient's cost is recorded against the specification's 30 minutes.
     - The CI time and the lane's CPU recorded in the README with the run that made them.

Review of the release 1.0 documents
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Documents gave the model's trained codes as the slice's; cold fast silicon can hold boost
       0, setting boost_at_end. frontend.rst's peaking predated the drawn slicer.
     - Low
     - Claims narrowed, peaking rerun.
     - The CI run cited in frontend.rst.
