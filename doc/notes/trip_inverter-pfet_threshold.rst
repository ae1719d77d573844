Trip inverter stuck near 0.75 V with pfet_01v8
==============================================

The first trip inverter used nfet_01v8 and pfet_01v8, both at L = 0.5 um or
longer. At tt, 1.8 V and 27 C its trip point stayed between 0.71 and 0.77 V for
every Wp/Wn from 1 to 8, so it could never sit near VDD/2.

The cause is the threshold of pfet_01v8 at these lengths. The model reports
about 0.96 V at L = 0.5 um and 0.99 V at L = 1 um (tt, Vds = 0), so at a gate
of 0.9 V the PMOS is in weak inversion (0.2 uA for W = 1 um against 17 uA for
the NMOS). At slow it would be worse.

The p device is now pfet_01v8_lvt. At L = 0.5 um with Wp/Wn = 4.25/3.3 the
trip point was 0.896 V at tt, and (VDD - V_trip) moves by +1.5 % at -40 C and
-1.6 % at 85 C (1.8 V). nfet_01v8_lvt for the n side was also tried and gave
about twice that temperature drift, so the n side stays nfet_01v8.
Both lengths later went to 0.35 um to shorten the halt at slow (see
trip_inverter-slow_lag.rst).
