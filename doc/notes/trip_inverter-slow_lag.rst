Trip lag at slow is 0.44 ns, not 0.1 ns
=======================================

With a 0.23 V/ns ramp at ss, 1.62 V and -40 C the time from RAMP crossing
V_trip to TRIP reaching VDD/2 was 0.44 ns in the trip inverter's own bench
(5 fF on TRIP, L = 0.5 um). The target was near 0.1 ns.

At slow the trip point was 0.80 V, while the NMOS threshold at L = 0.5 um is
about 0.72 V, so both devices cross with under 0.1 V of overdrive. The output
then needs a long stretch of ramp before it has moved half the supply. Making
the inverter wider does not help much because its own drain and Miller
capacitance grow with it: Wn from 1 to 6 um took the lag only from 0.71 to
0.37 ns, while the crowbar current at typical rose from 11 to 70 uA.
nfet_01v8_lvt on the n side gave 0.29 ns at Wn = 3 um, but with 81 uA of
crowbar current and twice the temperature drift of the trip point.

In the whole macro the lag left the capacitor 2.7 mV below its threshold at
slow, code 31 (see delay_generator-inversion_slow.rst). Both devices are now
L = 0.35 um (pfet_01v8_lvt W = 3 um, nfet_01v8 W = 2.3 um). The trip point at
slow rose to 0.84 V and the halt fell from 176 to 145 mV. That is still well
over the 60 mV halt budget, so the project row halt_depth stays open.
