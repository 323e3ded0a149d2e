Front end
=========

The front end takes the differential signal at the two pads and hands it, equalized, to the
slicer bank. It holds two blocks: ``input_termination`` (pad, ESD and the 50 ohm termination)
and the CTLE, which is the hierarchy ``spice/ctle.spice`` of two identical ``ctle_stage``
cells in cascade. The boost code drives both stages alike.

======================  =============================================================  ==========
Block                   Ports                                                          Budget
======================  =============================================================  ==========
input_termination       pad_p pad_n vcc vss                                            0.5 mW
ctle_stage              in_p in_n out_p out_n boost0 boost1 boost2 boost3 vcc vdd vss  10 mW
                        bias_tail
ctle                    same ports as ctle_stage, stage 1 to stage 2 inside            20 mW
======================  =============================================================  ==========

Termination
-----------

Each pad carries a 200 fF parasitic capacitor (the PDK's bondpad model is empty), a
diodevdd_2kv to vcc and a diodevss_2kv to vss. A 10 um wide rppd of 1.66 um ties each pad to
the centre tap vtcm. We made it wide because the rppd heads add 35 ohm um each, which would
be a large and temperature-dependent part of a narrow resistor. The values below follow from
the kit's sheet resistance and temperature coefficient.

========  ====================
Corner    Termination per side
========  ====================
typical   50.1 ohm
slow      54.6 ohm
fast      45.8 ohm
========  ====================

The tap is an rppd divider of 3.75 and 15 kohm from vcc, bypassed by a 30 x 30 um cap_cmim,
so it sits 0.2 vcc below vcc with no load. In operation it sits a little lower, because the
base currents of the CTLE's first pair flow through the divider's 3 kohm. The divider draws
0.34 mW at typical.

Each pad net carries its estimated wire load inside input_termination: 6 fF for the 30 um to
the termination and 12 fF for the 60 um on to the CTLE input. The rl bench, the ctle bench and
rx_analog all get it from there, and no other file adds wire to the pads.

The pad's 200 fF, the diodes, the wire and the CTLE input together act as roughly
307 fF per side at typical, worked back from the typical return loss below with the
50.1 ohm termination. The specification's 8 dB allows about 345 fF with an exact 50 ohm, and
less at slow, where the termination is 54.6 ohm, so slow is the corner with the least margin.

CTLE stage
----------

Each stage is an npn13G2 pair (Nx=4) with split tails of 1.8 mA per side, 18 units on
``bias_tail``. The emitters are joined by a fixed rsil of 92 ohm, a 384 fF cap_cmim and 15
switched rsil units of 400 ohm. Bit n of the boost code controls 2^n units, so the
degeneration conductance falls in equal steps as the code rises. A set bit opens its units,
so boost = 15 leaves only the fixed 92 ohm and gives the most peaking. Each unit has its
sg13_hv_nmos switch in the middle, between two 200 ohm halves. That point is a differential
virtual ground, so the switch's own capacitance does not appear across the emitters.

The pair runs at about 0.46 mA per Nx at rest and 0.92 mA per Nx fully steered. The project's fT
table (``tables/ft_npn13G2_nx4_25c.csv``) puts the fT peak at 2.5 mA per Nx (346 GHz) and
gives 232 and 296 GHz at our two currents, far above what an 8 GHz stage needs. Nx=4 is
chosen for the emitter resistance instead. The model's ohmic emitter resistance (``re`` in
the PDK's ``sg13g2_hbt_mod.lib``) is 7.1 ohm at Nx=4 and 28 ohm at Nx=1. It adds to 1/gm, about 17 ohm at rest, and the sum sets the
stage's gain at high frequency at the top code.

The switches sit at the emitter level, so their gates must swing to vcc. Each code bit goes
through a cross-coupled hv level shifter inside the stage, which draws no static current.

Input and output both sit at vcc - 0.5 V. The collectors sit 0.15 V higher, at vcc - 0.35 V,
and the output is taken through a 1.5 kohm rppd with 100 uA, bypassed by 1.35 pF. Without
this shift Vce at rest would equal Vbe, which is only 0.80 V at 85 C, and the signal swings
would take it under 0.6 V (see ``design_notes/frontend-ctle-vce.rst``). The loads are 80 ohm
rppd below a 52 ohm common-mode drop. By design each stage draws 3.8 mA (the two 1.8 mA tails
and the two 100 uA level-shift returns), 9.5 mW at typical and about 10 mW at fast, where vcc
is 5 % high.

rsil rises by 3100 ppm/K, so the degeneration, and with it the peaking, grows with
temperature. That follows the channel, whose loss at 8 GHz rises with temperature
(``channel.rst``).

The 80 ohm loads, with the slicer bank's input and the stage's own collector capacitance,
set the output pole of stage 2. A higher pole would need lighter loads and cost DC gain, so
we kept 80 ohm. The peaking figures below include this pole.

Results
-------

Every figure in this section comes from CI's ``signoff run`` on a clean clone of 3b447ed
(``make check``, run folders ``build/signoff/quillane/spec/rl/<corner>`` and
``build/signoff/quillane/spec/ctle/<corner>``), and
``signoff sim signoff/quillane.toml rl ctle --corner typical,slow,fast --out build/runs/rl_ctle``
repeats them. The front end is the schematic, the CTLE is loaded by the slicer bank's
extraction, bias_generator is fed 100 uA, and both benches include input_termination. Peaking
is the gain at 8 GHz over the gain at 1 MHz, from the pads to the CTLE output. At 1 MHz
ngspice's AC of the kit's npn13G2 drives the self-heating node with the wrong sign, which lowers
that gain, so the DC gains below read low and the peaking high, by about 2 dB at code 0
(``thermal_ac`` on ``signoff/pending``, ``design_notes/model-thermal-ac.rst``). Vce covers all
four pair transistors over every code and a DC input from -300 to +300 mV differential at the
pads.

=============================  ========  ========  ========  ===============================
Figure                         typical   slow      fast      Limit
=============================  ========  ========  ========  ===============================
Return loss, 10 MHz to 8 GHz   8.87 dB   8.33 dB   9.32 dB   at least 8 dB
Peaking, top code (15)         12.49 dB  15.88 dB  9.26 dB   at least 12 dB at slow
Peaking, bottom code (0)       2.37 dB   4.51 dB   1.58 dB   at most 6 dB at fast
Monotonic codes                16        16        16        at least 8
DC gain, top code              -0.12 dB  -4.21 dB  3.51 dB
DC gain, bottom code           9.74 dB   5.79 dB   13.03 dB
Largest Vce                    1.19 V    1.15 V    1.23 V    at most 1.6 V (project row)
Least Vce                      0.74 V    0.68 V    0.80 V    at least 0.6 V (project row)
Least switch overdrive         0.51 V    0.44 V    0.59 V    at least 0.3 V at slow (project row)
=============================  ========  ========  ========  ===============================

Peaking in dB at 8 GHz over DC for every code, from the same run:

====  =======  =====  =====
Code  typical  slow   fast
====  =======  =====  =====
0     2.37     4.51   1.58
1     2.57     4.81   1.68
2     2.80     5.14   1.79
3     3.05     5.51   1.93
4     3.35     5.92   2.10
5     3.69     6.38   2.29
6     4.09     6.89   2.53
7     4.54     7.47   2.81
8     5.07     8.10   3.16
9     5.68     8.82   3.58
10    6.40     9.63   4.09
11    7.24     10.55  4.72
12    8.22     11.60  5.50
13    9.40     12.81  6.48
14    10.80    14.22  7.70
15    12.49    15.88  9.26
====  =======  =====  =====

.. image:: plots/ctle_peaking.png

The smallest step is boost0 at the bottom of the fast corner, 0.099 dB from code 0 to 1.
The steps are far from even in dB. At slow, codes 0 to 6 add 2.4 dB together, while
each of the top three codes adds 1.2 to 1.7 dB. The boost loop dithers by
one code, so near the top of the range at slow it toggles the peaking by up to 1.7 dB.

Boost code for the bench setting
--------------------------------

We choose the code whose peaking, together with the transmitter's fixed 3.5 dB de-emphasis,
best cancels the channel's loss slope at 8 GHz. The slope is the channel's loss at 8 GHz less
its DC loss, both in ``channel.rst``, and the CTLE should supply the slope less 3.5 dB.

=======  ===========  =================  ====  ========
Corner   Temperature  CTLE target        Code  Peaking
=======  ===========  =================  ====  ========
fast     -25 C        8.07 dB            14    7.70 dB
typical  25 C         9.60 dB            13    9.40 dB
slow     85 C         11.40 dB           12    11.60 dB
=======  ===========  =================  ====  ========

The peaking is that of the run above. The next code up would overshoot by more than 1 dB at
each corner (9.26, 10.80 and 12.81 dB). The top code lies 1.6 dB above the setting at fast,
3.1 dB at typical and 4.3 dB at slow, which leaves the boost loop room to follow the board as
it warms. These are starting points for release 0.1. The boost loop in rx_logic moves the code
from there.

Benches
-------

``benches/ctle.sp`` drives the pads from a floating port of 50 ohm per side through
input_termination, so the pads take their common mode from the centre tap as they do behind
the AC-coupled channel. It sweeps the 16 codes with ``alterparam``. At each code it runs an AC
sweep for peaking, two DC sweeps from zero to +300 and to -300 mV differential at the pads for
Vce, and, at code 0 where every switch is on, reads each switch's overdrive from the PSP model
(``vgt``). The port's share that reaches the pads is read from the AC sweep at 1 MHz and sets
the DC sweep's end, and a sweep that falls short of 300 mV at the pads withholds Vce.

The bench prints ``peaking_top_db`` (code 15), ``peaking_bottom_db`` (code 0),
``peaking_code0`` to ``peaking_code15``, ``vce_max_v``, ``vce_min_v``,
``switch_overdrive_min_v`` and the DC gain at both ends. It prints no peaking figure unless
all 16 codes gave a finite value. It writes the 16 values to ``peaking.txt`` in its run
folder, and ``tools/frontend/peaking.py`` reads them and prints ``monotonic_codes``. That is
the number of codes in the longest run in which every code's peaking is at least 0.05 dB
above the code before. The step is half the smallest step that a working bit gives here, so
a dead or reversed bit breaks the run. For example, a stuck boost0 scores 2, and a dip at
code 9 on otherwise rising peaking scores 9. The tool prints nothing and exits non-zero on a
missing, repeated or garbled value, so the row then fails.

``benches/rl.sp`` drives the pads from a 50 ohm per side port through 100 nF, as on the board,
with the CTLE on transistors behind the termination and 80 fF per side standing in for the
slicer bank. It measures voltage and current at the pads, forms the differential reflection
against 100 ohm, and prints the least return loss from 10 MHz to 8 GHz over codes 0 and 15.

Both benches give the bias nodes a start with ``.nodeset``, because at the slow and fast
corners the solver can otherwise settle with bias_tail near -1e17 V (see
``design_notes/frontend-operating-point.rst``). The ctle bench also starts the pads and the
centre tap at vcc - 0.5 V (see ``design_notes/frontend-pad-wire.rst``). Both check for the
false solution. The rl bench skips a code whose bias_tail is more than 0.3 V from 1.1 V and
then prints no figure, and the ctle bench solves a code again, up to twice, when its gain is
beyond 60 dB, and withholds Vce and overdrive if bias_tail strays in any sweep.

``tests/test_frontend_measures.py`` runs each bench's own sources and measurement around
loads with known answers, and checks the two tools. For rl the loads are resistors and
capacitors: 100 ohm on both sides (9.54 dB), 100 ohm on one side and 50 ohm on the other in
both orders (15.56 dB), 50 ohm with 300 fF (the 8 GHz value) and a bad code first and last.
A missing probe, a perfect match and a false bias level must give no figure. For ctle the
CTLE is replaced by two buffered RC shelves (1 kohm in parallel with a code-dependent
capacitor, over 1 kohm), whose peaking is known in closed form. The tests check peaking that
rises with the code and flattens (10 codes), falls with it (1) and has one step down at code 9
(9), Vce from known collector and emitter levels at exactly 300 mV differential, a termination
that compresses at large swing (no Vce), a weak switch in either stage, and a broken code
that must withhold every peaking figure. The count itself is checked on the files in
``tests/cases/frontend``, and the plot's log reader on a missing, a garbled and a repeated
code. Run them from the project root with ``python3 -m pytest tests/test_frontend_measures.py``.

The plot is redrawn by ``make plots``, or by ``python3 tools/frontend/plot_peaking.py``, which
runs the ctle bench at the three corners into ``build/plots/ctle`` and draws from its logs.
``--run FOLDER`` draws from an earlier run of the same form instead. The committed plot was
drawn with ``--run build/signoff/quillane`` from the CI run named under Results.

Planted fault
-------------

``tests/faults/half_width_termination.patch`` draws the pad_p termination at 5 um, so that
side has about 100 ohm. Applied to a copy of the project, it drops the rl figure to 6.87 dB at
typical, 6.35 dB at slow and 7.47 dB at fast, below 8 dB at every corner (schematic, ``signoff sim
signoff/quillane.toml rl --corner typical,slow,fast --out build/runs/rl_half_width_termination`` in
that copy, with the pad wire in input_termination).
