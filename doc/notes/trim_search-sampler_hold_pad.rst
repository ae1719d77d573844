trim_search: hold padding in front of the sampler
=================================================

The first routed run timed OUT as an ordinary input with no input delay, hold
included. Its data reached the D pin of the sampling flip-flop `early` before the
clock tree's 0.17 ns at fast, so the hold repair put a dlygate4sd3_1 ahead of the
port buffer. From the out port to D the derated path then took 1.51 ns at slow
and 0.44 ns at fast, where it had taken about 0.33 and 0.11 ns. Every extra
picosecond there moves the instant at which the search samples OUT, and the
difference between slow and fast grew by more than 0.8 ns, over ten trim steps.

OUT's edge moves against clk by design, since the sampler is there to tell on
which side of the edge it falls, so a hold check on it has no meaning. The SDC
now sets a false path for hold from out, and its setup stays timed. The
rerouted path has no delay cell and takes 0.32 ns at slow and 0.10 ns at fast,
without derate.
