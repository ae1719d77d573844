The output stage drew more than its current budget
==================================================

The first shaper was four inverters tapered by four up to a 30 um / 12 um
driver. At tt with a 50 MHz trigger it drew 29 uA against about 24 uA budgeted
for the output, of which the 200 fF load takes 18 uA. The rest went into the
driver's own gate and drain capacitance and the NMOS half of every stage.

Only the OUT rise is timed, so the shaper is now two stages skewed for it: a
predriver with a 4 um NMOS and a 1.5 um PMOS, and a driver with a 26 um PMOS in
four fingers and a 3 um NMOS. It draws 23.1 uA at tt and OUT rises in 122 ps
(10 to 90 %). With a 3 um PMOS in the latch output, TRIP to OUT went from
373 ps to 238 ps. OUT falls in about 0.31 ns, well inside the 3 ns low phase.
