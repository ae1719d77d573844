Code sweep step too coarse after the split ramp
===============================================

The step check of the split ramp's first drawing found the code sweep's 15 ps step too coarse
at tt. Every one of the 32 delays stayed within 0.35 ps of the same deck at 10 ps, but the
largest step over the mean step read 1.61385 against 1.61079, and the largest step as a share
of the delay 1.81877 % against 1.81547 %, about 0.2 % off where the check allows 0.1 %. Both
figures divide the difference of two neighbouring delays, so a few tenths of a picosecond on a
step of about 90 ps already moves them by that much. Before the split ramp the same step read
both within 0.09 %.

The sweep now runs at 10 ps, the check's reference step, which costs about 18 CPU seconds more
at each corner (67 against 49 s at tt in the check's record before the change).
