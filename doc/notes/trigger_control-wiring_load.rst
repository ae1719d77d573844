The drawn wiring slows the DIS edges
====================================

The first layout kept the PMOS row right under the VDD rail, so every gate
line crossed an 8 um channel on li. Extracted, the cell carried 46 fF of
wiring (TRIP 6.5 fF, LATCHED 10.3 fF, ARM_B 8.9 fF), and in the block
testbench at tt TRIP to DIS fall grew from 81 ps to 103 ps. With the wiring
capacitors taken out, the extracted devices are as fast as the schematic or
slightly faster (TRIP to DIS fall 80.3 ps), so the drawn junctions are not
the cause.

The PMOS row now sits at y = 10.3 um with VDD carried up to the rail on met1,
and the channel is about 5 um tall. TRIP is down to 5.6 fF and LATCHED to
8.9 fF. The remaining shift at tt is given below.

==================================  =========  =========
Figure                              Schematic  Extracted
==================================  =========  =========
TRIP to DIS fall (ps)               81.4       100.4
TRIP to DIS_B rise (ps)             57.3       79.9
DIS_B fall after DIS rise (ps)      110        176
DIS/DIS_B off crossing margin (V)   0.219      0.158
TRIP rise, 10 to 90 % (ps)          215        272
Control supply current (uA)         9.0        12.9
==================================  =========  =========

TRIP rises more slowly in the testbench because its stand-in driver now sees
the drawn TRIP wire. A schematic run with 6.5 fF on TRIP gave 89 ps from TRIP
to DIS, so about 8 ps of that figure is the TRIP load alone, and the rest
comes from the wiring on DIS and the nets around it. ARM_B and LATCHED each
reach eight gates across the whole cell, and they are the largest nets left.
