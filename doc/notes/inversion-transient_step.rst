Inversion bench's halt read 0.8 mV off at a 20 ps step
======================================================

The step check compares every figure of a bench with the same deck at a 10 ps step. At
the inversion bench's habitual 20 ps step the lowest ramp moved by up to 0.8 mV at tt
(halt_mv_code0 86.74 against 87.55 mV, margin_mv_code0 316.50 against 315.70 mV), nine
times the check's 0.1 %. The halt is the bottom of a fast turn of RAMP when DIS falls,
and a 20 ps step cuts that corner.

The transient now runs at 10 ps. Its cost is more than paid for by the static trip
point, whose DC sweep solves the whole macro at every point: at 10 mV instead of 1 mV
the run takes 16 CPU seconds instead of 71. capacitor_inversion at slow reads 47.59 mV
where the 20 ps deck read 47.84 mV, and halt_depth 172.98 mV where it read 172.74 mV.
