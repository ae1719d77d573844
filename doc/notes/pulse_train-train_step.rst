Delay spread of the 50 MHz train was step noise at 50 ps
========================================================

The step check found the pulse train's habitual 50 ps step too coarse for its spread:
delay_spread_ps read 2.57 ps at tt against 1.54 ps with the same deck at 10 ps, where the
check allows 0.5 ps. The eight delays differ by less than the error with which a 50 ps
grid places each OUT crossing. No coarser step passed either.

The deck now runs the train alone to 170 ns at 20 ps for the supply current, the delays
and their spread, then the whole 1.665 us record at 200 ps for the pulse count, the swing
and the levels of the held trigger, which change slowly. Every figure lies within the
check at tt and slow, and the run takes 48 CPU seconds at tt instead of about 100. The
spread reads 1.48 ps at tt.
