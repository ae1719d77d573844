Trip lag at slow is 0.44 ns, not 0.1 ns
=======================================

With a 0.23 V/ns ramp at ss, 1.62 V and -40 C the time from RAMP crossing
V_trip to TRIP reaching VDD/2 is 0.44 ns (5 fF on TRIP). The target was near
0.1 ns. This is not met.

At slow the trip point is 0.80 V, while the NMOS threshold at L = 0.5 um is
about 0.72 V, so both devices cross with under 0.1 V of overdrive. The output
then needs a long stretch of ramp before it has moved half the supply. Making
the inverter wider does not help much because its own drain and Miller
capacitance grow with it: Wn from 1 to 6 um took the lag only from 0.71 to
0.37 ns, while the crowbar current at typical rose from 11 to 70 uA.
nfet_01v8_lvt on the n side gave 0.29 ns at Wn = 3 um, but with 81 uA of
crowbar current and twice the temperature drift of the trip point.

We kept Wn = 3.3 um, which holds the typical crowbar current at 40 uA. The
halt budget of 60 mV at code 31 must therefore be met elsewhere in the stop
loop, or the budget revisited.
