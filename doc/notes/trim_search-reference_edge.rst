trim_search: reference edge at 5.0 ns lands above the window
============================================================

With the tester's reference edge at 5.0 ns after TRIG, the first logic bench
landed between 5.034 and 5.149 ns, and 34 of its 90 cases ended above 5.1 ns,
all of them with the slow library's sampler. The one-bit compare always lands
between the sampler's threshold and one code step above it, and the threshold
sits after the edge by the clock insertion delay less the setup time and the
data path from the OUT port to the sampler's D pin. That left no room above
5.0 ns for the step of about 70 ps.

The edge is now placed 4.945 ns after TRIG. With the model's delay tables of
every corner, the sampler delays that the flow reports at slow and fast, and
the gain and shift offsets, the bench lands between 4.959 and 5.044 ns, 56 ps
inside the window on either side. The edge must be placed again whenever the
tables or the sampler delays change, and the bench prints ``landed_min_ns``
and ``landed_max_ns`` for that.

With the split ramp's tables (fast now trims at code 8 at 1.8 V and 27 C) the bench lands
between 4.958 and 5.042 ns, 42 ps inside the window on either side, so the edge stays at
4.945 ns.
