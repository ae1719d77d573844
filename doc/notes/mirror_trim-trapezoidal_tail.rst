mirror_trim: false settling tail in the transient
=================================================

With ngspice's default trapezoidal integration, I(IOUT) after a TRIM write
crept towards its final value over several microseconds, while VC, VB and
every internal node had settled within 1 mV. The tail changed with the
maximum time step (0.1 ns and 0.5 ns gave different curves), so it was not
in the circuit.

The testbench sets ``.options method=gear``. The tail is then gone, and
I(IOUT) at 600 ns agrees with the operating point at the new code to
0.01 %.
