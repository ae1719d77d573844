Jitter bench took the slope after the stop had begun
====================================================

The first jitter bench read the ramp slope where TRIP crossed VDD/2. At that
moment the DIS gate has already started to fall, because its TRIP input
switches below VDD/2, and the trip inverter's Miller capacitance loads RAMP.
The slope read there was half the ramp's own at fast (0.092 V/ns), and the
estimate came out at 12 ps.

The bench now finds the static trip point by a DC sweep of the held ramp in
its noise copy, holds RAMP there for .noise, and reads the slope where the
whole macro's ramp crosses that level (0.183 V/ns at tt, 0.184 V/ns at fast).
