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
be a large and temperature-dependent part of a narrow resistor. The tap is an rppd divider
of 3.75 and 15 kohm from vcc, bypassed by a 30 x 30 um cap_cmim. It sits 0.500 V below vcc at
typical, 0.474 V at slow and 0.526 V at fast, and draws 0.34 mW at typical and 0.41 mW at fast.

========  ====================  ==========
Corner    Termination per side  vcc - vtcm
========  ====================  ==========
typical   50.1 ohm              0.500 V
slow      54.6 ohm              0.474 V
fast      45.8 ohm              0.526 V
========  ====================  ==========

The return loss at typical corresponds to about 295 fF per side in all: the pad's 200 fF, about
47 fF in the diodes at the input common mode, and the rest in the rppd, the wiring and the
CTLE input. The 8 dB limit allows about 330 fF.

CTLE stage
----------

Each stage is an npn13G2 pair (Nx=4) with split tails of 1.8 mA per side, 18 units on
``bias_tail``. The emitters are joined by a fixed rsil of 92 ohm, a 384 fF cap_cmim and 15
switched rsil units of 400 ohm. Bit n of the boost code controls 2^n units, so the
degeneration conductance falls in equal steps as the code rises, and peaking is monotonic by
construction. A set bit opens its units, so boost = 15 leaves only the fixed 92 ohm and gives
the most peaking. Each unit has its sg13_hv_nmos switch in the middle, between two 200 ohm
halves. That point is a differential virtual ground, so the switch's own capacitance does not
appear across the emitters.

The switches sit at the emitter level (about 1.07 V at slow), so their gates must swing to
vcc. Each code bit goes through a cross-coupled hv level shifter inside the stage, which
draws no static current. At the slow corner every switch keeps 0.43 V of overdrive.

Input and output both sit at vcc - 0.5 V. The collectors sit 0.15 V higher, at vcc - 0.35 V,
and the output is taken through a 1.5 kohm rppd with 100 uA, bypassed by 1.35 pF. Without
this shift Vce at rest would equal Vbe, which is only 0.80 V at 85 C, and the signal swings
would take it under 0.6 V (see ``design_notes/frontend-ctle-vce.rst``). The loads are 80 ohm
rppd below a 52 ohm common-mode drop. Each stage draws 3.8 mA, 9.5 mW at typical.

rsil rises by 3100 ppm/K, so the degeneration, and with it the peaking, grows with
temperature. That follows the channel, whose loss at 8 GHz rises from 12.3 dB at -25 C to
16 dB at 85 C.

Results
-------

All figures are schematic, from ``signoff sim signoff/quillane.toml ctle`` and ``rl`` at each
corner, with the slicer bank as the CTLE load and bias_generator fed by 100 uA. Peaking is
the gain at 8 GHz over the gain at 1 MHz of the whole two-stage CTLE. Vce covers all four
pair transistors over every code and a DC input from -300 to +300 mV differential.

=============================  ========  ========  ========  =====================
Figure                         typical   slow      fast      Limit
=============================  ========  ========  ========  =====================
Return loss, 10 MHz to 8 GHz   9.18 dB   8.62 dB   9.63 dB   at least 8 dB
Peaking, top code (15)         12.74 dB  15.94 dB  9.58 dB   at least 12 dB, slow
Peaking, bottom code (0)       2.65 dB   4.57 dB   1.95 dB   at most 6 dB, fast
Monotonic codes                16        16        16        at least 8
DC gain, top code              0.08 dB   -3.65 dB  3.50 dB
DC gain, bottom code           9.88 dB   6.32 dB   12.90 dB
Largest Vce                    1.18 V    1.14 V    1.21 V    at most 1.6 V
Least Vce                      0.73 V    0.66 V    0.78 V    at least 0.6 V
Least switch overdrive         0.50 V    0.43 V    0.57 V    at least 0.3 V, slow
Stage supply current           3.82 mA   3.76 mA   3.91 mA
=============================  ========  ========  ========  =====================

The stage current comes from a hand run of one stage (operating point, schematic). At the fast
corner it is 10.3 mW, a little over the 10 mW budget, because vcc is 5 % high there.

Peaking in dB at 8 GHz over DC for every code:

====  =======  =====  =====
Code  typical  slow   fast
====  =======  =====  =====
0     2.65     4.57   1.95 
1     2.85     4.88   2.05 
2     3.08     5.21   2.16 
3     3.34     5.59   2.30 
4     3.63     6.00   2.47 
5     3.98     6.46   2.67 
6     4.37     6.97   2.91 
7     4.82     7.55   3.19 
8     5.35     8.19   3.54 
9     5.96     8.91   3.96 
10    6.68     9.72   4.47 
11    7.51     10.63  5.10 
12    8.50     11.68  5.87 
13    9.66     12.89  6.84 
14    11.05    14.29  8.05 
15    12.74    15.94  9.58 
====  =======  =====  =====

.. image:: plots/ctle_peaking.png

The output pole of stage 2, with the slicer bank as load, is at 16.4 GHz at typical (hand
run of a current probe on the collectors). The slicer bank's input holds about 78 fF per side
and the stage itself about 44 fF. A pole at 25 GHz would need loads near 52 ohm, which would
cost about 4 dB of DC gain. We kept 80 ohm, because the peaking figures above already include
this pole.

Boost code for the bench setting
--------------------------------

We choose the code whose peaking, together with the transmitter's fixed 3.5 dB de-emphasis,
best cancels the channel's loss slope at 8 GHz. The slope is the loss at 8 GHz less the DC
loss (0.73, 0.90 and 1.10 dB at -25, 25 and 85 C), so the CTLE should supply the slope less
3.5 dB.

=======  ===========  ==========  ============  =================  ====  ========
Corner   Temperature  Channel     Channel       CTLE target        Code  Peaking
                      at 8 GHz    slope         (slope - 3.5 dB)
=======  ===========  ==========  ============  =================  ====  ========
fast     -25 C        12.3 dB     11.57 dB      8.07 dB            14    8.05 dB
typical  25 C         14.0 dB     13.10 dB      9.60 dB            13    9.66 dB
slow     85 C         16.0 dB     14.90 dB      11.40 dB           12    11.68 dB
=======  ===========  ==========  ============  =================  ====  ========

The next code up would overshoot by more than 1 dB at each corner (9.58, 11.05 and 12.89 dB).
The top code lies 1.5 dB above the setting at fast, 3.1 dB at typical and 4.3 dB at slow,
which leaves the boost loop room to follow the board as it warms.

These are starting points for release 0.1. The boost loop in rx_logic moves the code from
there.

Benches
-------

``benches/ctle.sp`` sweeps the 16 codes with ``alterparam``. At each code it runs a DC sweep
for Vce, an AC sweep for peaking and, at code 0 where every switch is on, reads each switch's
overdrive from the PSP model (``vgt``). It prints ``peaking_top_db`` (code 15),
``peaking_bottom_db`` (code 0), ``monotonic_codes`` (code 0 plus every code whose peaking is
not below that of the code before), ``vce_max_v``, ``vce_min_v``,
``switch_overdrive_min_v``, the DC gain at both ends and ``peaking_code0`` to
``peaking_code15``. It prints no peaking figure unless all 16 codes gave a finite value.

``benches/rl.sp`` drives the pads from a 50 ohm per side port through 100 nF, as on the board,
with the CTLE on transistors behind the termination and 80 fF per side standing in for the
slicer bank. It measures voltage and current at the pads, forms the differential reflection
against 100 ohm, and prints the least return loss from 10 MHz to 8 GHz over codes 0 and 15.

Both benches give the bias nodes a start with ``.nodeset``, because at the slow and fast
corners the solver can otherwise settle with bias_tail near -1e17 V (see
``design_notes/frontend-operating-point.rst``). They also check for that false solution. The
rl bench skips a code whose bias_tail is more than 0.3 V from 1.1 V and then prints no
figure, and the ctle bench solves a code again, up to twice, when its gain is beyond 60 dB,
and withholds Vce and overdrive if bias_tail strays in any sweep.

``tools/frontend/test_measures.py`` runs each bench's own sources and measurement around
loads with known answers. For rl these are resistor and capacitor loads: 100 ohm on both sides
(9.54 dB), 100 ohm on one side and 50 ohm on the other in both orders (15.56 dB), 50 ohm with
300 fF (the 8 GHz value) and a bad code first and last. A missing probe, a perfect match and a
false bias level must give no figure. For ctle the CTLE is replaced by two buffered RC shelves
(1 kohm in parallel with a code-dependent capacitor, over 1 kohm), whose peaking is known in
closed form. The tests check peaking that rises with the code (16 monotonic codes), falls
with it (1), has one step down (15), Vce from known collector and emitter levels, a weak
switch in either stage, and a broken code that must withhold every peaking figure. The
peaking log reader of ``tools/frontend/plot_peaking.py`` is checked against a missing, a
garbled and a repeated code. Run it from the project root with ``python3
tools/frontend/test_measures.py``. It takes about 5 s.

The plot is made from the three ctle logs, for example::

    python3 tools/frontend/plot_peaking.py typical=LOG slow=LOG fast=LOG --out doc/plots/ctle_peaking.png

Planted fault
-------------

``tests/faults/half_width_termination.patch`` draws the pad_p termination at 5 um, so that
side has about 100 ohm. Applied to a copy of the project, it drops the rl figure to 7.11 dB at typical, 6.56 dB at
slow and 7.74 dB at fast (``signoff sim``), below the 8 dB limit at every corner.
