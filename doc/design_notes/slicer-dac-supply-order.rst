Slicer bank: the DAC's lv switches with vcc up before vdd
=========================================================

What failed
-----------

With vcc up and vdd still at 0 V, the threshold DAC's lv switches had more than the 1.32 V that
``doc/levels.rst`` allows across any two terminals of an sg13_lv device. We ran the schematic
of the tree before the change at typical, 25 C, with vcc ramped in 10 ns, vdd held at 0 V for
5 us and then ramped, and the same with the two supplies swapped (``build/runs/supply_order``,
``supply_order.py`` on ``slicer_bank_head.spice``, output in ``head_schematic.out``):

=======================================  =====================  ===============
Largest across two terminals             vcc up, vdd at 0 V     vdd up first
=======================================  =====================  ===============
xswref (reference bank)                  1.744 V                1.201 V or less
xswfixed, and xswitch_p of every bit     1.465 V                1.201 V or less
xswitch_n of every bit                   1.203 to 1.213 V       1.201 V or less
=======================================  =====================  ===============

While vdd then ramped, xswref reached 1.821 V from drain to ground. The xswitch_n devices stay
lower because the code inverters' outputs, which drive their gates, float up to about 0.35 V.

Cause
-----

With vdd at 0 V every switch is off. The PMOS mirror still runs from vcc, so the reference bank
takes no current and the mirror pulls the units' gate line up towards vcc. The units then
charge their sources until they carry no more than the switches' leakage, at about 1.5 V (1.7 V
in the reference bank), and the switches below them hold that from drain to source.

Fix
---

Every DAC switch is now an sg13_hv_nmos, 2 um by 0.45 um a unit, in the schematic and in the
drawn block. With only vdd on their gates the hv switches need twice the lv width to keep the
drop small, about 5 mV at typical and 8 mV at slow against 1.5 and 2.0 mV before (one switch of
46 units at 101 uA, ``build/runs/dac_switch_drop``). The drop is alike for every unit, the
reference bank included, so the units' ratio holds. The code inverters stay lv on vdd. They
are then the only lv devices in the block, and the same runs give at most 1.202 V across any
two of their terminals (``cmim.out`` on the schematic, ``cmim_extracted.out`` on the drawn
block's extraction), which is vdd.

The runs are repeated with ``python3 supply_order.py NETLIST LABEL`` in that folder, which
finds every sg13_lv device under ``slicer_bank`` in the netlist given, and exits with 1 above
1.32 V. It uses Gear integration, because the extraction's hold pairs stopped the trapezoidal
rule's time step during the second ramp.
