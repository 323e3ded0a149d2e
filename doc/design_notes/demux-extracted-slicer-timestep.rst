Demux bench: a time step lost at slow with the extracted slicer bank
====================================================================

What failed
-----------

With the drawn slicer bank's extraction in every bench, the demux bench at the slow corner stopped
at 17.185 ns with "Timestep too small", naming the clock transistor ``xqclock_n`` of
``xtree.xdecimator.xlatch1_slave`` (the error decimator's last slave latch). The log first printed
"The temperature limiting function received NaN". Clock and data started at 16 ns and reset was
released 1.1 ns later, so the run stopped 85 ps after the release. The demux figures were missing,
so the demux rows, the rank margins and the capture margin failed to run at slow, and
``make check`` failed (clean-clone CI run of d22c7a5, ``build/signoff/quillane/spec/demux/slow``).
The same bench passed at slow with the schematic slicer bank in the CI run of 1b7488b, and at
typical and fast with the extracted one.

How it was looked into
----------------------

The failing slow deck and its cells (extracted, ``cells.spice`` with md5 b007b5d6) were copied,
and each run below changes one thing in that copy. Every run is at slow, with KLU and the 5 ps
step limit as in the bench, and stops at 17.3 ns unless the table says otherwise. The runs are
hand edits of that copy, which the tree does not keep, and the names in the first column only
label them.

====================  ===========  ====================================  =========================
Run                   Slicer bank  Change                                Result
====================  ===========  ====================================  =========================
check16_slow          extracted    deck rebuilt by the start script      stops at 17.185 ns
base_klu              extracted    none                                  stops at 17.185 ns
base_sparse           extracted    sparse solver                         stops at 17.185 ns
base_sparse_30n       extracted    sparse solver, stop at 30 ns          stops at 17.185 ns
dummy_last            extracted    an idle npn13G2 parsed last           stops at 17.185 ns
base_ngdebug          extracted    ``set ngdebug``                       stops at 17.185 ns
base_saveall          extracted    all nodes and currents from 17.1 ns   stops at 17.185 ns
dec_static            extracted    decimator input from a fixed 300 mV   stops at 17.185 ns
base_step2            extracted    2 ps step limit                       runs to 17.3 ns
sch                   schematic    none                                  stops at 16.2475 ns
selft0                extracted    ``selft=0`` on every HBT              stops at 16.3725 ns
base_selft0_tree      extracted    ``selft=0`` in the tree               stops at 17.185 ns
base_selft0_slicer    extracted    ``selft=0`` in the slicer bank        runs to 17.3 ns
base_selft0_buffer    extracted    ``selft=0`` in clock_buffer           runs to 17.3 ns
sch_selft0_tree       schematic    ``selft=0`` in the tree               stops at 16.2475 ns
sch_selft0_slicer     schematic    ``selft=0`` in the slicer bank        stops at 16.6225 ns
sch_selft0_buffer     schematic    ``selft=0`` in clock_buffer           stops at 16.2475 ns
sch_selft0_shift      schematic    ``selft=0`` in the two clock shifts   stops at 16.7475 ns
sch_selft0_amps       schematic    ``selft=0`` in both preamplifiers     stops at 16.2475 ns
sch_selft0_latches    schematic    ``selft=0`` in the slicer's latches   stops at 16.2475 ns
base_follow           extracted    500 uA more on each clock shift       runs to 19 ns
sch_follow            schematic    500 uA more on each clock shift       stops at 16.7475 ns
selft0_follow         extracted    as selft0, 500 uA more on the shifts  stops at 16.2475 ns
steer2_base           extracted    rank 1 steering device ``Nx=2``       runs to 17.3 ns
steer2_sch            schematic    rank 1 steering device ``Nx=2``       stops at 16.2475 ns
reset_held            extracted    reset never released, stop at 19 ns   runs to 19 ns
reset_early           extracted    reset released at 15.9 ns, 19 ns      runs to 19 ns
start17_slow          extracted    clock start 17 ns, stop at 20 ns      stops at 18.185 ns
start18_slow          extracted    clock start 18 ns, stop at 21 ns      runs to 21 ns
start20_slow          extracted    clock start 20 ns, stop at 23 ns      runs to 23 ns
newext_start16_slow   extracted    later extraction, 16 ns, stop 19 ns   stops at 17.185 ns
listing               extracted    flattened netlist only, no analysis   terminal map for the scan
====================  ===========  ====================================  =========================

The schematic runs use ``spice/slicer_bank.spice`` as it stood with that extraction (md5 18085c79).
The start runs are written by ``tools/demux/write_bench.py`` with another ``START`` under the same
header and cells, and the same script with the 16 ns start stopped where the copied deck did
(check16_slow). Each run took 95 to 170 s of CPU, and base_step2 244 s.

The device that is named says nothing about the source. ``xqclock_n`` of the decimator's last latch
is the last self-heating HBT in the netlist, which fits ngspice loading the HBTs in the reverse
order. With self-heating off in the tree the run stopped at the same instant and named the slicer
bank's last HBT instead (sch_selft0_tree). With it off everywhere the run still stopped, without
the NaN message, since no temperature limiter was left to print it (selft0). With ``ngdebug`` set,
ngspice reported ``iref``, the bias generator's input and far from the decimator, as NaN in the
retries (base_ngdebug). So the NaN is not confined to the named device, and the temperature limiter
of the first HBT loaded is only where it shows. An idle HBT added at the end of the deck was not
named (dummy_last). Its terminals all sit on sources, so we take it that its own nodes stayed
finite.

Every stop falls on the same kind of step. After a corner of a PWL source ngspice takes a 0.5 ps
step and doubles it from there (base_saveall accepted 17.1775, 17.178, 17.179, 17.181 and
17.185 ns), so the first step at the 5 ps limit begins 7.5 ps after the end of a bench clock ramp,
while the buffered clock edge crosses clock_buffer, the slicer bank's clock level shift and
divider_rank1's followers. The stops at 16.2475, 16.3725, 16.6225, 17.185 and 18.185 ns are each
7.5 ps after such a corner. Every retry of that step, down to 6e-24 s, failed as well. With a 2 ps
limit the same edge went through (base_step2).

Nothing in the circuit was out of the ordinary at the last accepted point (base_saveall, 17.185 ns,
with each device's terminals taken from the listing run). No node lay more than 48 mV below vss
(the dividers' level shifter ``latch_bar``, what is left of the release kick of
``clocking-level-shift-kick.rst``) or more than 10 mV above vcc. The largest forward base-collector
voltage was 0.33 V, in rank 1 and rank 3 latches that run that way every cycle, the largest
base-emitter voltage 0.905 V, on the clock buffer's output device at 3.7 mA, and the largest MOS
drain-source voltage 2.43 V, on the hv PMOS of the level shifters. The hottest thermal node was
12.4 K, also on the clock buffer's output device. The decimator's input, the slicer bank's error
outputs, swung between -0.30 and +0.25 V differential through the release, as before it, and no
decimator latch output rose more than 10 mV above vcc (a hand run of the copy with its nodes
saved from 16.6 ns).

The runs point away from the named block and from each block that changed with the extraction:

- The error decimator is not involved. With its input held at a fixed 300 mV, the run stopped at
  the same instant (dec_static).
- The extraction is not the cause. The schematic slicer bank stops earlier, at the second clock
  edge (sch).
- Self-heating is not the cause. Off everywhere, the run stopped earlier (selft0).
- Rank 1's steering device, which runs above its current limit under reset
  (``clocking-steer-current.rst``), is not the trigger. A larger one left the schematic run's stop
  exactly where it was (steer2_sch). In the extracted run it moves the release, and the run went
  past 17.3 ns (steer2_base).
- Self-heating off in the tree left both stops where they were. Off in the slicer bank it moved the
  schematic run's stop and took the extracted run past 17.3 ns, and off in clock_buffer it took the
  extracted run past 17.3 ns and left the schematic one where it was. Within the schematic slicer
  bank, self-heating off in its two clock shift followers alone moved the stop, and off in all the
  HBTs of its latches, or of its two preamplifiers, left it in place (sch_selft0_shift,
  sch_selft0_latches, sch_selft0_amps). The step that fails is therefore decided where the buffered
  edge arrives, in clock_buffer and the slicer bank's clock shift, and not in the tree.
- The clock shift followers (``xqshift_p`` and ``xqshift_n``) cut off on every falling clock
  half-period at slow, carrying 2 to 8 uA instead of 300 uA, and turn back on to 1.5 mA on the next
  edge, the edge of the failing step (base_saveall). This is not a cure either. An extra 500 uA
  sink on each follower's emitter took the extracted run to 19 ns, but moved the schematic stop
  four edges later and the stop with self-heating off to the second edge (base_follow, sch_follow,
  selft0_follow). Whether the extra sink kept the followers on was not checked.

With reset held, or released before the clock started, the extracted run went 3 ns past the clock
start without a stop. A start 1 ns later moved the stop by exactly 1 ns (start17_slow), and starts
at 18 and 20 ns ran through. Which edge fails thus depends on small differences in the state at the
first edges, and the failing runs all stopped within 1.2 ns of the clock start.

Cause
-----

A simulator limit, and we found no circuit fault under it. On some early clock edges at slow, the
first 5 ps step after a clock corner fails to converge while the buffered edge passes through
clock_buffer and the slicer bank, and no retry at a smaller step recovers. Every failing run with
self-heating in the tree printed the NaN message, and in base_ngdebug the NaN reached ``iref``, far
from the edge. In base_selft0_tree the run stopped at the same step without the NaN message,
although the slicer bank's HBTs still had their temperature limiters, so the retries also fail
without a NaN. The device named in the log is only the first self-heating HBT in ngspice's load
order. We could not name the model evaluation that first goes wrong, since ngspice reports no
values inside a Newton iteration.

Two open items were seen on the way. Rank 1's steering device still runs above its current limit
under reset (``clocking-steer-current.rst``), and steer2_sch shows it is not the trigger. At 17 ns
at slow the threshold DAC's cascodes in the slicer bank are still reverse-biased by 0.07 and
0.18 V, because ``dac_gate`` is still rising (``slicer-threshold-power-up.rst``). Their nodes are
then held only by leakage, and whether they take part in the failing step was not tested.

Fix
---

``tools/demux/write_bench.py`` now starts clock and data at 18 ns instead of 16 ns. Reset follows
1.08 ns later and the compared part 4.5 ns later, as before, and the run ends at 32 ns, so the
check is the same one, on the same bits and the same clock phase, 2 ns later in the power-up. This
is not a cure. It only moves the first clock edges to a state in which the failing step does not
arise, as the 16 ns start did for the schematic slicer bank (``demux-power-up.rst``). A change
anywhere in the slice can bring the failure back, and it then shows as a run that gives no figures,
never as a wrong figure. A 2 ps step limit also went past the failing edge but costs more than
twice the CPU time, and it has not been run over a whole bench.

Runs of the bench with the 18 ns start, each at one corner. The ``signoff18`` runs are
``signoff sim signoff/quillane.toml demux --corner C --out build/runs/demux_C`` on the tree of
ddc24de, which read the slicer bank from ``build/layout/slicer_bank.spice`` (md5 50c3e67e, a later
extraction than the failing one). The ``start18_full`` runs are the whole bench by hand on the
failing run's copied cells (md5 b007b5d6), the extraction that stopped at 16 and 17 ns. Both are
extracted.

====================  =======  ======  ====  ========  =====  =====  =====  =======  =====
Run                   Corner   Errors  Bits  Errors e  Rank1  Rank2  Rank3  Capture  CPU s
====================  =======  ======  ====  ========  =====  =====  =====  =======  =====
signoff18_slow        slow     0       160   0         0.339  0.493  0.481  0.384
signoff18_typical     typical  0       160   0         0.354  0.498  0.480  0.420
signoff18_fast        fast     0       160   0         0.366  0.497  0.480  0.385
start18_full_slow     slow     0       160   0         0.349  0.494  0.481  0.384    353
start18_full_typical  typical  0       160   0         0.372  0.498  0.480  0.420    387
start18_full_fast     fast     0       160   0         0.383  0.497  0.480  0.385    449
====================  =======  ======  ====  ========  =====  =====  =====  =======  =====

Every demux row is met in all six, with 10 error stream bits compared in each. The later extraction
still fails with the 16 ns start. A hand run on the cells of signoff18_slow with ``START`` at 16 ns
stopped at 17.185 ns, the same instant as the failing run (newext_start16_slow, slow, extracted).
The bias lines settled at 14.48, 12.13 and 11.42 ns at slow, typical and fast, well before the
compared part now begins at 22.5 ns.
