en_edges: the first trigger after EN gave no pulse at sf
========================================================

The en_edges bench first gave the trigger 5 ns after EN rises with TRIG low the usual
10 ns high phase, as the wake_settle bench does. At sf it gave no OUT pulse at all, and
the post-processing stopped on the missing first delay. The mirror is still waking 5 ns
after EN, so the ramp had not tripped when TRIG fell. At slow the same trigger took
8.7 ns against 5.3 ns once awake, so within the wake-up a delay can be late as well as
early.

That trigger is now held high for 20 ns. Its delay (first_delay_ns) then reads 11.06 ns
at sf, 8.66 ns at slow and 4.11 to 4.36 ns at tt, fast and fs. The window in which a TRIG
edge may start a pulse grew from 10 to 20 ns to cover it, and EN's second rise during a
held trigger moved to 20 ns after the TRIG edge, so that the pulse from it comes 26.6 ns
or more after that edge (fs) and stays outside the window.
