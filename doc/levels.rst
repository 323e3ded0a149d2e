Levels, bias and timing between blocks
======================================

Every leaf block in ``spice/`` keeps to the levels below, so that any block can be
replaced by its next revision without touching its neighbours.

Supplies
--------

=======  ==========================  ======================================
Net      Value                       Used by
=======  ==========================  ======================================
vcc      2.5 V +-5 % (``{vcc}``)     HBT CML, CTLE, clock buffer, dividers,
                                     demux ranks, bias, level shifters
vdd      1.2 V +-5 % (``{vdd}``)     converters, TSPC stages, logic, codes
vss      0 V                         common ground and substrate
=======  ==========================  ======================================

Decks never write a fixed supply. They write ``{vdd}`` and ``{vcc}``, which the corner sets.

Signal levels
-------------

=================================  ===========================================================
Interface                          Level
=================================  ===========================================================
CML data and clock between blocks  referenced to vcc, 300 mV single-ended swing (high at vcc,
                                   low at vcc - 0.3 V), common mode vcc - 0.15 V, 600 mVppd
Clock pairs inside a latch         one Vbe lower, through emitter followers inside the block
                                   that uses the clock
Pad common mode (vtcm)             0.8 vcc from a divider inside input_termination (vcc - 0.5 V
                                   at 2.5 V), pulled about 15 mV lower by the CTLE's base
                                   currents through its 3 kohm at typical
CTLE stage input and output        common mode vcc - 0.5 V, so both stages are the same cell
Slicer bank input                  the CTLE output, common mode vcc - 0.5 V
Codes boost0..3, threshold0..5     vdd levels, static between updates; a block whose switches
                                   sit above 0.5 V shifts them to vcc inside
reset                              vdd level, active high
CMOS outputs                       rail to rail at vdd
=================================  ===========================================================

Every npn13G2 keeps Vce at or below 1.6 V in every state at every corner (npn13G2V where a
stage needs more). The CTLE's devices also keep Vce at or above 0.6 V at every corner and swing.
In CML latch and divider stacks the data and hold pairs take their bases at vcc level, so their
Vce is Vbe less the swing. There the floor is Vbc at or below 0.3 V while the pair conducts,
which holds soft saturation to a few ps of extra delay. sg13_lv MOS never sees more than 1.32 V across any two terminals, so it sits
on vdd nodes only. Switches and current sinks whose terminals reach vcc nodes are sg13_hv MOS.

Bias
----

bias_generator mirrors the bench's 100 uA reference into two gate lines.

=========  ===========================================================================
Line       Unit device and current
=========  ===========================================================================
bias_tail  ``sg13_hv_nmos w=10u l=1u ng=2``, source at vss, 100 uA at Vds >= 0.4 V;
           a tail of N x 100 uA is N units (``m=N``)
bias_cmos  ``sg13_lv_nmos w=4u l=0.5u ng=1``, source at vss, 100 uA at Vds >= 0.25 V;
           scale with ``m`` as for bias_tail
=========  ===========================================================================

A block never loads a bias line with anything but gates of its unit device, so the lines carry
no DC current out of bias_generator. bias_tail is held by four diode units at 400 uA and
bias_cmos by two at 200 uA, so each line has a quarter or a half of one unit's impedance
against the kickback of its tails. A start-up aid on each line charges the gates at power-up
and is off at DC (``design_notes/lane-bias-startup.rst``).

Bit order
---------

The even sampler takes its bit on the rising edge of the 8 GHz clock, the odd sampler on the
falling edge. The odd path holds one more latch, so both outputs change on the rising edge, and
the aligned pair is (odd, even) with the odd bit earlier in time: after the rising edge at which
even bit b(2k) appears, the odd output carries b(2k-1). In every 1:2 demux cell the
master-slave-master path likewise carries the earlier bit of its pair. The table of serial bit
against stream follows from these two rules and is given in ``doc/stream_map.rst``; the lane's
comparison, rx_logic and the model all use that one table.

Wire loads
----------

Every net longer than 20 um carries an estimated wire capacitance of 0.2 fF per um, written as a
plain capacitor to vss beside the net with its estimated length in a comment. MOS devices carry
``as``, ``ad``, ``ps`` and ``pd``. Resistors and capacitors are the kit's (rppd, rsil, rhigh,
cap_cmim); plain R and C appear only as parasitic estimates and in bench parts. A drawn block
(the slicer bank) carries no estimate, because its extraction replaces it.
