mirror_trim: slow settling after a TRIM write
=============================================

With the first cascode size (W = 1 um, L = 0.5 um) the output current took
172 ns at tt to come within a quarter unit step of its final value after a
TRIM write from 15 to 16. The bit 4 line is charged from VC, which is the
IREF pin, so VC dips by about 20 mV. VB follows VC through the resistor and
the reference diode, and it recovers only with the slow mode of the two bias
nodes (about 65 ns). A 1.6 mV error on VB moves IOUT by more than 1 %.

We cut the charge drawn per write by shrinking every cascode to W = 0.42 um,
L = 0.3 um. The settle time is now 98 ns at tt and 99 ns at slow, with the
compliance nearly unchanged. L = 0.15 um gives 76 ns, but it more than doubles the
output conductance, so we kept 0.3 um.
