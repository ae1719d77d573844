Shaper rise after extraction
============================

With LATCHED driven by a 100 ps edge and OUT loaded with 200 fF at tt, the
50 % delay of the OUT rise went from 99.5 ps on the schematic to 100.4 ps on
the extracted cell, and the 10 to 90 % rise from 104 ps to 99 ps.

The rise is faster because the extracted devices carry no nrd and nrs, so the
driver loses the source and drain series resistance that the schematic gives
it. The 4.2 fF of wiring from OUT to VDD (the two OUT strips between the three
VDD strips of the finger row) is small against the load. Nothing was changed.
