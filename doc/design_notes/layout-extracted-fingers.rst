Layout: the slicer bank's extraction, finger by finger
======================================================

What failed
-----------

The first extracted slicer bank made every bench that holds it two to three times slower. The
slicer_bank bench took 345 to 447 CPU seconds a corner against 126 to 139 on the schematic,
and an offset sample of the offset bench took over 13 CPU minutes against 2.4 (typical, on
the first extraction with every finger a device of its own, which the tree does not keep,
machine shared by other runs).

Cause
-----

Magic writes every finger of a drawn MOS as a device of its own. The threshold DAC's units and
switches, the tails and the PMOS mirror came out as 640 transistors where the schematic has 55
devices with ``m``, and ngspice evaluates each PSP instance at every time step. The parasitic
capacitors (about 960) cost little beside them.

Fix
---

``make layout`` takes Magic's netlist through ``signoff extract`` and merges the fingers that
share model, size, gate, bulk and diffusion nets into one device with ``m``
(``tools/layout/merge_fingers.py``). Their diffusion areas and perimeters are averaged, so
``m`` times the result is the drawn total. The wiring capacitors are Magic's own. Both
configurations name this netlist as ``extracted``, and signoff's pex check holds it to the
schematic and to Magic's capacitance. The merged netlist ran the slicer_bank bench in 199 CPU
seconds at typical where the finger-level one took 345 (``signoff sim signoff/slicer_bank.toml
bank --corner typical --out build/runs/slicer_bank_typical`` after ``make layout`` on the tree of
cf711ea).
