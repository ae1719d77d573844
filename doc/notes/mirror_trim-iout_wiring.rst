mirror_trim: IOUT wiring over budget on met3
============================================

The first layout collected IOUT on a met3 line per row, with a via stack from
each drain up through a met1 and a met2 pad. The extraction gave 26.2 fF on
IOUT against the budget of about 20 fF. About 10 fF of it came from the 79
stacks and another 12 fF from the met3 lines.

The row lines are now met2, 0.26 um wide, and each drain reaches its line
through one via1 on a minimum met1 pad, so the met2 pads and via2 are gone.
IOUT came down to 21.5 fF. The reordered gate bus later added about 1.4 fF
(mainly from the IREF line, now the top line of the bus), so the drawn cell
extracts at 22.9 fF.
