Ramp capacitance after extraction
=================================

In the ramp_node bench at tt (40 uA, ramp_node and trip_inverter both
extracted) the ramp capacitance went from 167.6 fF on the schematic to
172.7 fF, and the ramp time from 3.67 ns to 3.79 ns (+3.1 %). The vtrip, the
DIS drop and the dump level moved by less than 1 mV.

The extra 5 fF is the drawn wiring of RAMP and of IOUT, which follows RAMP
through the DIS switch during the ramp. The largest parts are RAMP to VSS
(3.1 fF, around the plate and along the shielded met2 line), IOUT to
VDD (1.7 fF, the IOUT riser beside the dump drain) and the trip inverter's own
input wiring. The coupling from RAMP to PRE_B, DIS and DIS_B stays under
0.1 fF each. The capacitor keeps its schematic size, since the macro benches
simulate the extracted netlist and the trim takes up the drawn value.
