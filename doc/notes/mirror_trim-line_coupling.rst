mirror_trim: trim lines slowed the settle on the extracted cell
===============================================================

On the extracted netlist the block bench settled in 250 ns after the TRIM
write from 15 to 16, against 98 ns on the schematic. Output current at code 16
did not move (39.119 uA). VC dipped by 61 mV, against 6 mV with the line
capacitors taken out. Each cascode gate line runs across all five active rows,
so it carries about 50 fF of wiring, about twice the gate capacitance of the
16 cascodes on line_bit4. In the first bus order line_bit4 lay next to
line_bit3, which falls while line_bit4 rises, so IREF had to supply twice
their 20 fF of coupling, and the low bits coupled into VB. With every line
capacitor taken out of the netlist the settle time went back to 93 ns.

The bus is now ordered VB, VSS shield, line_bit3 to line_bit0, VSS shield,
line_base, line_bit4, IREF, and the trunks and jogs keep the same order.
line_bit4 is flanked only by lines held at IREF, whose coupling draws no net
charge from IREF, and no low bit sits next to VB, IREF or line_base. The lines
are also thin (0.14 um) between their contacts. The extracted settle time is
now 176 ns. What remains is mostly the falling low bits coupling into VB
through the mirror gate band under the bus (152 ns with those capacitors taken
out).
