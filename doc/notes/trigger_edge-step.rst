trigger_edge: the delay deck's 30 ps step misread the 300 ps term
==================================================================

The trigger edge bench first ran the delay deck as it stands, at its 30 ps step, so that its
delay with 100 ps edges read exactly the delay bench's (4.869 ns at tt). The 300 ps term, the
delay with 300 ps edges less the delay with 100 ps edges, then read 50.42 ps at 1.62 V and -40 C
at tt, and the term's largest move over the supply and temperature grid +9.78 ps. The same decks
at finer steps put that term near 48.1 ps and the move near +7.5 ps, which the 30 ps step
overstated by 2.3 ps. The term is the difference of two delays about 5 ns long, and each of them
moves by a few picoseconds with the step, differently for each edge. A step that holds one delay
within the step check's 0.1 % does not hold their difference.

The three grid points that set the move, at tt, code 16, each step on the same flat extraction:

====== ================== ============= ============= =============
Step   Delay, 100 ps,     Term at 1.8   Term at 1.62  Term at 1.98
       1.8 V, 27 C (ns)   V, 27 C (ps)  V, -40 C (ps) V, 85 C (ps)
====== ================== ============= ============= =============
30 ps  4.8690             40.64         50.42         34.60
20 ps  4.8670             40.88         49.18         34.73
15 ps  4.8662             40.96         48.48         35.09
10 ps  4.8662             40.75         48.25         34.88
5 ps   4.8663             40.66         48.11         34.91
====== ================== ============= ============= =============

The bench now replaces the deck's step by 10 ps, the step check's reference step, where every
term lies within 0.15 ps of the 5 ps run. Its 100 ps delay at 1.8 V and 27 C reads 4.8662 ns at
tt, 2.8 ps below the delay bench at 30 ps, which is within that bench's own step tolerance. The
whole bench took 90 CPU seconds at tt through ``signoff sim`` against 55 s at 30 ps.
