trim_loop: a 100 ps step read the slow delay 25 ps short
==========================================================

The trim loop bench first ran its 1.5 us transient at a 100 ps step, which kept it near 90 CPU
seconds a corner and had read the tt delay within 2 ps of a 10 ps run. The step check
(``make step-check``) then gave 4.991 ns at slow against 5.017 ns at 10 ps, 25 ps short and far
outside its tolerance of 5 ps, while the codes and the trigger count agreed. The slow corner's
delay falls steadily as the step grows, more than tt's does.

The slow deck of that check, run again by hand at other steps, with the user CPU seconds of the
ngspice run alone (the 10 ps and 100 ps figures are the step check's, whose CPU times cover the
whole bench, 664 s and 162 s):

========================= ============ ============
Step and options          Delay (ns)   CPU (s)
========================= ============ ============
10 ps                     5.0165
20 ps                     5.0137       203
30 ps                     5.0120       143
50 ps                     5.0091       102
100 ps                    4.9913
100 ps, reltol 1e-4       5.0119       121
200 ps, reltol 1e-4       5.0117       107
100 ps, gear              4.9926       96
========================= ============ ============

The bench now runs at 30 ps, the step of the trim bench, whose deck gives the Python procedure's
delay beside the loop's, and the coarsest step that holds the check at tt and slow. Through
``signoff sim`` in the step check the 30 ps run reads 5.0136 ns at slow, 2.9 ps short of the
10 ps run, and 5.0105 ns at tt, 0.4 ps short (``doc/step_check.rst``).
