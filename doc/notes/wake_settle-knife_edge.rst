Settle figure of the 8 to 24 write sits on its threshold
========================================================

wake_settle keeps its 20 ps step, because no step passes the step check on one of
its figures. After the TRIM write from 8 to 24 the trigger at 160 ns lies 17.4 ps from
the steady delay at 20 ps and 17.2 ps at 10 ps, against a quarter step of 17.3 ps. So
settle_ns_8_24 reads 45 ns at 20 ps and 85 ns at 10 ps (at tt), and at 50 and 100 ps it
moves again. A 0.1 ps change of one delay moves the figure by two trigger periods.

The rows are not affected. trim_settle_time takes the larger of the two writes, and the
15 to 16 write settles at 145 ns at both steps, as does the wake-up at 165 ns. Any
coarser step also moved step_ps_15_16 (75.8 ps at 50 ps against 67.9 ps), so the bench
stays as it was and is left out of the check.
