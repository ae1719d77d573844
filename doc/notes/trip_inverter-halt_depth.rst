Ramp halt deeper than 60 mV at slow, three attempts
===================================================

The project row ``halt_depth`` asks that RAMP stop at most 60 mV below the
static trip point at codes 0 and 31. The halt is the ramp's slope times the
loop from the trip crossing to DIS at half the supply (the trip inverter's lag,
the stop latch, the DIS gate and the steering pair). At slow, code 31, RAMP
now falls 115 mV in the 625 ps from the crossing to DIS, about 0.18 V/ns, so
60 mV leaves about 0.33 ns for the whole loop. The stop latch and the DIS gate
alone take 238 ps at slow in trigger_control's own bench. The trip inverter
crosses with only 0.1 to 0.2 V of overdrive on either device at ss, 1.62 V
and -40 C, and before its widths were doubled it took 0.44 ns to reach half
the supply in its own bench (trip_inverter-slow_lag.rst).

Three attempts, all at slow, code 31:

1. Both devices of the trip inverter from L = 0.5 to 0.35 um (recorded in
   trip_inverter-slow_lag.rst): the halt went from 176 to 145 mV on the
   schematic, 173 mV on the extraction of tree 9535b91.
2. Both devices twice as wide at the same lengths and ratio, drawn now for the
   supply step (ramp_node-supply_droop.rst). In a deck outside the project on
   the flat extraction of 9535b91, with the split ramp edited in, the crossing
   to DIS went from 821 to 611 ps and the halt from 168 to 112 mV. On the
   drawn macro's extraction (``signoff run``) the halt at slow is now 115 mV
   with 625 ps from crossing to DIS, and 73 to 89 mV at the other corners.
3. In the same trial, three times the width gave 88 mV (crossing to DIS
   532 ps), and an nfet_01v8_lvt n side at the old 2.3 um gave 141 mV with its
   trip point down to 0.77 V, where the capacitor kept only 5 mV above its
   threshold.

The widths of attempt 2 are drawn. Wider devices load their own output with
drain and Miller capacitance, so the lag shrinks much more slowly than the
width grows (three times the width still left 532 ps from crossing to DIS),
and the latch and DIS gate alone take up most of the 0.33 ns. The row would
need a trip stage that is not a static inverter, which this design does not
try. It stays in ``signoff/pending`` with its best figure, while the locked
row ``capacitor_inversion`` holds with 98 mV at slow.
