mirror_trim: the VC decap stretched the wake-up
===============================================

On the extracted macro the wake_settle bench gave a wake-up of 205 to 245 ns
against 200 ns (65 ns on the schematic at tt). When EN rises the line
switches charge line_base and the enabled bit lines from VC, which is the
IREF pin, and the drawn lines carry about 50 fF of wiring each. VC fell from
1.193 V to 1.132 V at slow and came back with a time constant of about 70 ns,
which is C(VC) times R + 1/gm of the reference leg (36 k plus about 10 k).
The delay follows VC through the cascodes, so it stayed more than a quarter
step off for about 3.4 time constants.

A decap on VC lowers the dip only in proportion to the time constant it adds,
so we removed the two MOSCAPs on VC (2 x 35 um2). The dip is deeper, but it
recovers sooner. On the extracted macro the wake-up is now 145 to 165 ns and
the settle after a write 145 ns at every corner (from 165 to 185 ns), and the
jitter estimate at fast moved from 5.43 to 5.42 ps (sign-off runs before and
after). The price is a larger kick on VC from each ramp, which shows in the
50 MHz train at tt: its delay spread grew from 1.80 to 2.57 ps on the
extracted macro, against the limit of 10 ps.
