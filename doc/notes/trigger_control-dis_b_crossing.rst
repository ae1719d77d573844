DIS_B crossed below VDD/2 at the off edge
=========================================

The first cut made DIS_B with an inverter on DIS. DIS_B then rose one gate
after DIS fell, and the pair crossed at 0.52 V at tt and 0.33 V at slow
(ss, 1.62 V, -40 C), so both steering devices were nearly off for a moment.

DIS_B can't rise in fewer than two stages from TRIP, while DIS falls in one.
DIS_B now comes from an early copy of the DIS gate (DIS_EARLY, a second 3-input
NOR with a 4 um TRIP device and a light load) through an inverter with a 4 um
PMOS and a 1 um NMOS. With the ramp_node switches as loads the off crossing is
0.22 V above VDD/2 at tt and 0.25 V at slow, and DIS still falls 0.139 ns
after TRIP at slow. The cost is at the on edge, where DIS_B falls 0.08 to
0.18 ns after DIS rises and the ramp gets part of the current for that time.
