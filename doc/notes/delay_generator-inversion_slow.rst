Ramp capacitor left inversion at slow, code 31
==============================================

The first assembly of the five leaves gave a capacitor_inversion margin of
-2.7 mV at the slow corner (ss, 1.62 V, -40 C) with code 31. The ramp halted
176 mV under the static trip point of 0.796 V and reached 0.620 V, while the
MOSCAP's threshold there is 0.623 V. The crossing-to-DIS time was 0.81 ns,
mostly the trip inverter's lag (see trip_inverter-slow_lag.rst).

Three trip inverters were tried in the inversion bench at slow: an lvt NMOS
(trip point 0.756 V, margin -24 mV), both devices twice as wide (margin
+44 mV, twice the crowbar current) and both at L = 0.35 um (trip point 0.843 V,
margin +75 mV). We took the shorter devices. The swing (VDD - V_trip) still
moves only 1.5 % over temperature, and the shorter swing brought the
untrimmed delay at tt from 5.48 to 4.93 ns, so the trim codes now sit between
10 and 20 at every corner.
