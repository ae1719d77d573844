Trip inverter lag after extraction
==================================

At tt, 1.8 V and 27 C the lag on the 0.23 V/ns ramp went from 191 ps on the
schematic to 211 ps on the extracted cell (+11 %). The trip point moved by
less than 1 mV (0.9395 V to 0.9403 V).

The cause is the wiring on TRIP, about 1.6 fF (drain strips, the riser between
the two devices and the pad) against the 5 fF load of the bench, plus 0.24 fF
from RAMP to TRIP that the output swing multiplies. The layout already takes
TRIP the shortest way to its pad, so the figure stands, and the lag that the
model uses comes from the extracted netlist.
