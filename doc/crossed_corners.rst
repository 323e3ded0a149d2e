Crossed corners
===============

The locked corners pair every slow part with every other slow part: the slow corner has ss
transistors, wcs resistors, capacitors and HBTs, low supplies and 85 C, and the fast corner has
the opposite of each. The specification's ranges allow other combinations, and some blocks can
be worse at them. We run the block benches at four crossings:

=========  =======  =============  =============  =====  =======================================
Crossing   Process  res, cap, hbt  vdd, vcc       Temp   What it crosses
=========  =======  =============  =============  =====  =======================================
slow_cold  ss       wcs            1.14, 2.375 V  -25 C  the slow corner at the cold end
fast_hot   ff       bcs            1.14, 2.375 V  85 C   the fast corner, hot, at low supplies
slow_bcs   ss       bcs            1.14, 2.375 V  85 C   slow MOS against fast passives and HBTs
fast_wcs   ff       wcs            1.26, 2.625 V  -25 C  fast MOS against slow passives and HBTs
=========  =======  =============  =============  =====  =======================================

The passive crossings keep the supplies and the temperature of the corner whose transistors
they take.

How it runs
-----------

``make crossed`` runs ``tools/crossed/run.sh``. The configuration
``tools/crossed/crossed.toml`` includes ``signoff/quillane.toml``, and with it the locked
limits, benches and rows, and adds the four crossings as corners. It lies outside
``signoff/``, so CI's ``signoff run`` never reads it. For each crossing the script calls
``signoff sim tools/crossed/crossed.toml BENCHES --corner CROSSING``, and signoff holds every
figure to the project's own rows and writes ``spec/table.md`` in the run folder. A second call
runs the offset bench with four mismatch samples at every crossing. It is a separate call
because ``--samples`` would also draw mismatch samples of every other bench. The script runs
every call whatever the one before gave, and ends with an error if any call reports a failed
run or a missed row, which the channel's rows of other temperatures always cause (see below).

Note that ``--corner`` puts the crossing in place of each row's own corners. Rows written for
one corner (``peaking_top`` and ``ctle_overdrive`` at slow, ``peaking_bottom`` at fast, and the
three channel-loss rows, one for each temperature) are therefore held at every crossing too.
For the channel only the row of the crossing's temperature means anything. The other rows
give a useful reading of margin outside their own corner.

The benches are channel, rl, ctle, offset, tspc, slicer and clocks, each run once at each
crossing. The demux and lane benches are left out to keep the sweep short. The lane alone
takes 22 to 26 CPU minutes a corner. The whole sweep took 113 minutes of wall time with two
ngspice runs side by side. The ctle bench took 28 minutes at fast_wcs against about 5 minutes
elsewhere, because its operating point fell back to true gmin stepping at every code.

Results
-------

Every figure is from the schematic (run before the slicer bank was drawn), from ``make
crossed`` on the tree of 3fa70aa, whose run folders are ``build/crossed/slow_cold``,
``build/crossed/fast_hot``, ``build/crossed/slow_bcs``, ``build/crossed/fast_wcs`` and
``build/crossed/offset``. A row's own corners, where it names any, are in parentheses.

========================  ===============  ===========  ============  ============  ===========
Row                       Limit            slow_cold    fast_hot      slow_bcs      fast_wcs
========================  ===============  ===========  ============  ============  ===========
return_loss               at least 8 dB    8.42         9.27          9.28          8.43
peaking_top (slow)        at least 12 dB   12.12        13.04         13.02         12.18
peaking_bottom (fast)     at most 6 dB     2.00         3.25          3.76          1.74
monotonic_codes           at least 8       16           16            16            16
ctle_vce_max              at most 1.6 V    1.205        1.141         1.136         1.253
ctle_vce_min              at least 0.6 V   0.745        0.681         0.689         0.750
ctle_overdrive (slow)     at least 0.3 V   0.472        0.527         0.382         0.620
tspc_errors               0                no value     0             0             0
tspc_bits                 at least 64      no value     72            72            72
tspc_capture              at least 0.3     no value     0.411         0.325         0.430
tspc_release_phase        exactly 2        no value     2             2             2
tspc_clock_pin            at least 0 fF    no value     0.43          1.04          0.36
tspc_hold_level           at most 50 mV    no value     0.23          0.04          0.02
divider_veb_reverse       at most 0.5 V    0.292        0.386         0.431         0.369
channel_loss_cold (fast)  12.2 to 12.4 dB  12.31        16.01 (1)     16.01 (1)     12.31
channel_loss_room (typ.)  13.9 to 14.1 dB  12.31 (1)    16.01 (1)     16.01 (1)     12.31 (1)
channel_loss_hot (slow)   15.9 to 16.1 dB  12.31 (1)    16.01         16.01         12.31 (1)
slicer_offset             within 12.5 mV   -5.9, 9.3    -11.4, 16.2   -12.5, 17.1   -5.5, 8.9
                                                        missed        missed
========================  ===============  ===========  ============  ============  ===========

(1) Missed as signoff judges it, because the row belongs to another temperature. This is not a
finding: the channel model depends on temperature alone, and gives 12.31 dB at -25 C and
16.01 dB at 85 C, as at the locked fast and slow corners.

"no value" means that the run failed, so signoff measured nothing and the row fails. The
offset entries are the mean less and plus three sigma of four samples. Every other entry not
marked is met.

The slicer bench has no row, so signoff prints its figures without judging them:

==========================  ==========  ==========  ==========  ==========
Figure                      slow_cold   fast_hot    slow_bcs    fast_wcs
==========================  ==========  ==========  ==========  ==========
errors (of 122 compared)    0           0           0           0
output_least_mv             231         226         220         289
clock_to_output_ps          21.1        17.9        18.0        20.5
power_mw                    15.6        17.4        17.0        19.6
sensitivity_mv              2           2           2           2
threshold_code32_mv         no value    188.4       180.4       223.8
threshold_code63_mv         400.4       377.7       362.1       445.3
dac_nonmonotonic_steps      0           0           no value    0
vce_least_v                 0.494       0.367       0.373       0.451
vce_largest_v               1.417       1.279       1.270       1.447
==========================  ==========  ==========  ==========  ==========

Every block that ran kept working at every crossing. The narrowest margins are the top-code
peaking at the two cold crossings (12.12 and 12.18 dB, where the row asks 12 dB at the slow
corner only, and where the cold channel needs less boost) and the TSPC capture margin at
slow_bcs (0.325 against 0.3). The CTLE's flat gain moves with the rppd corner: at the bottom
code it is 11.8 and 12.4 dB with wcs resistors and 7.4 and 6.5 dB with bcs resistors.

Failures
--------

TSPC bench at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~

ngspice found no operating point. Dynamic gmin stepping, true gmin stepping, source stepping
and the transient start all failed, and every node of ``bias_generator`` ended as nan, so none
of the six TSPC rows has a value (``build/crossed/slow_cold/spec/tspc/slow_cold/run.log`` of
``make crossed``).

The likely cause is the operating-point search through ``bias_generator``'s gate lines, which
has failed before at other corners (``doc/design_notes/cmos-bias-strap.rst``). The ctle and rl
benches start those lines with ``.nodeset v(bias_tail)=1.1 v(iref)=1.1
v(xbias.mirror_pmos)={vcc-1.2} v(bias_cmos)=0.6`` and solved at every crossing. The tspc bench
has no such start. The same deck that signoff wrote, with that one line added by hand, solved
at once, and every TSPC row would be met (not judged by signoff). That hand run, which the tree
does not keep, and its figures are recorded in ``doc/design_notes/cmos-bias-strap.rst``.

Slicer bench at slow_cold and slow_bcs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow_cold the operating point of the code-32 threshold run failed, so ``threshold_code32_mv``
has no value. At slow_bcs the DAC operating point at code 6 failed, so the DAC figures have none.
Both failures end with nan on every ``bias_generator`` node, in a deck that starts only ``iref``
and ``bias_tail``. Each was repeated from a fresh start by hand and failed again, and each solved
with the two further nodesets of the ctle bench added by hand. The threshold at code 32 then lies
at half that of code 63 at slow_cold, and the preamplifier output at code 6 lies between those of
codes 5 and 7 at slow_bcs. Those hand runs, which the tree does not keep, and their figures are
recorded in ``doc/design_notes/cmos-bias-strap.rst``.

Slicer offset at 85 C
~~~~~~~~~~~~~~~~~~~~~

Mean plus three sigma over four samples is 16.2 mV at fast_hot and 17.1 mV at slow_bcs, over
the 12.5 mV of the row, which holds at the typical corner only. No single sample exceeds
6.5 mV, and four samples fix sigma only loosely. The draws are the same at every corner (fixed
seeds), so the samples can be compared one by one:

===========  =========  =========  =========  =========  ===================
Corner       Sample 1   Sample 2   Sample 3   Sample 4   Mean +- 3 sigma
===========  =========  =========  =========  =========  ===================
slow_cold    -1.50      4.18       3.18       0.94       -5.9 to 9.3
fast_wcs     -1.25      4.18       3.06       0.94       -5.5 to 8.9
fast         -1.25      4.05       3.06       0.81       -5.5 to 8.8
typical      -2.25      5.05       3.80       1.19       -7.7 to 11.6
slow         -3.75      6.30       5.05       1.56       -11.2 to 15.8
fast_hot     -3.88      6.42       5.17       1.81       -11.4 to 16.2
slow_bcs     -4.50      6.42       5.42       1.81       -12.5 to 17.1
===========  =========  =========  =========  =========  ===================

The rows of the locked corners come from the same four draws run at typical, slow and fast
(``signoff sim signoff/quillane.toml offset --corner typical,slow,fast --samples 4 --out
build/runs/offset_locked`` on the tree of 3fa70aa, schematic). Every draw's offset grows with
temperature, by 1.25 to 2.0 times from 25 C to 85 C, and the process and passives matter
less. That is more than the 20 % rise of kT/q. The likely cause is the data preamplifier's
gain, which falls when hot (gm = Ic/VT at a fixed tail) and with bcs load resistors, so more
of the masters' own offset reaches the input. slow_bcs, hot with bcs resistors, is the worst.

These four draws are also wider than the 16 of CI's typical run (11.6 against 7.85 mV at
three sigma, ``doc/slicer.rst``), so we ran the offset bench with all 16 draws at slow_bcs
(``signoff sim tools/crossed/crossed.toml offset --corner slow_bcs --samples 16 --out
build/runs/offset_slow_bcs_16`` on the tree of 3fa70aa, schematic). signoff judges the row met
there, at -10.59 to 11.00 mV (sigma 3.6 mV, samples from -5.54 to 6.42 mV). The row holds at the
worst hot crossing with 1.5 mV to spare, but the slicer's own design target of 8 mV at three sigma
(``doc/slicer.rst``) does not.

Open points
-----------

These results suggest the following rows and open items.

* The tspc and slicer benches need the bias-line start that the ctle and rl benches carry.
  Without it the tspc bench has no result at slow_cold, and two slicer runs fail at slow_cold
  and slow_bcs.
* Once the tspc bench has that start, a row can hold the TSPC at both ends of the temperature
  range at every corner, which would have caught this failure in CI. It costs six tspc runs
  of about 6 CPU minutes each::

    [[spec]]
    name = "tspc_errors_temperature"
    figure = "tspc.errors"
    max = 0
    at = { temp = [-25, 85] }
    about = "TSPC 1:4 demultiplexer and divider, bit errors at both ends of the temperature range"

* The slicer offset is judged at 25 C only, and grows by up to twice when hot. It meets
  12.5 mV over 16 samples at slow_bcs, and the four draws at slow lie below those at
  slow_bcs. A row at the slow corner would hold it at the hot end, at the cost of 16 offset
  runs of about 3 CPU minutes each::

    [[spec]]
    name = "slicer_offset_hot"
    figure = "offset.offset_mv"
    min = -12.5
    max = 12.5
    unit = "mV"
    samples = 16
    statistic = "3sigma"
    corners = ["slow"]
    reason = "the offset grows with temperature, and the slow corner is the hot end of the range"
    about = "Data sampler input-referred offset at 85 C, mean plus and minus three sigma"

  Where CI cannot take the time, the same check stays in this sweep
  (``CROSSED_SAMPLES=16``) as an open item.
* The slicer bench has no row. Its errors, threshold and DAC figures held at every crossing
  where they were measured.

Not run
-------

The demux and lane benches were not run at the crossings. The passive crossings were run at
one temperature each, and no crossing was run with mismatch except the offset bench.
