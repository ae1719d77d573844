The DIS delay follows the TRIP edge
===================================

With a weak TRIP stand-in (2 um PMOS at L = 0.5 um) TRIP rose in 0.51 ns at
slow, and TRIP to DIS came out at 0.13 to 0.17 ns for every DIS gate we tried.
The gate only turns on once TRIP passes the NMOS threshold, so the 50 % to
50 % figure mostly measures the TRIP edge.

Small TRIP PMOS devices in both NOR gates lower their switching points and cut
the fight on a slow edge, and the TRIP pin stays at 12.9 fF. In a loop run with
the mirror, ramp_node and trip_inverter at code 31 and slow, TRIP to DIS is
0.187 ns and the DIS stage adds about 42 mV to the halt. A 2 um DIS device
gains only 9 mV of halt and pulls the DIS/DIS_B crossing to 0.68 V, below
VDD/2, so it was not taken. Most of the halt comes from the trip lag.
