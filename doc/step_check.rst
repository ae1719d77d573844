CI time and simulation steps
============================

CI runs every configuration in ``signoff/`` whole, so its time is set by the transients of the
flat macro. We keep the CPU down by choosing each transient's step with an accuracy check, by
running the trim probes in one ngspice session, and by aiming the planted faults at short benches.
CPU minutes compare only between runs on one machine, because the machines of the ``chip`` kind
differ by up to a factor of 1.5.

How the CPU went down
---------------------

Every changed step was chosen by ``make step-check``, which compares each printed figure with the
same deck at a 10 ps transient step or a 0.5 mV DC step (within 0.5 ps, or 0.1 % where that is
larger) at tt and slow, and records both figures and the CPU time of each run in the record
below. The DC sweeps of vtrip and of the inversion bench's static trip point run at 10 mV with the
crossing interpolated, which took vtrip from 175 to 13 CPU seconds a corner, and the jitter bench
sweeps at 20 mV, then at 1 mV across the crossing. The delay decks stop the transient once OUT has
risen, and the trim bench runs its two probes and its final delay in one ngspice session
(alterparam and reset between them, which keep the run's mismatch sample). The mirror fault is
caught by the mirror's own 32 operating points instead of the 32-code sweep at five corners.

The check also found three steps too coarse, which are now finer: inversion at 10 ps, the code
sweep first at 15 ps and, after the split ramp, at 10 ps (``doc/notes/code_sweep-step.rst``), and
the train of the pulse train at 20 ps. One bench, wake_settle, has a settle figure of the 8 to 24
write that sits on its threshold at every step, so it keeps its 20 ps step
(``doc/notes/wake_settle-knife_edge.rst``). The droop bench and the trigger_edge bench run at
10 ps, the check's own reference step. The trigger_edge bench takes the difference of two delays,
which the delay deck's 30 ps step misread by 2.3 ps (``doc/notes/trigger_edge-step.rst``). The
en_edges bench counts pulses and prints one delay that no row judges, and runs at the wake_settle
bench's 20 ps.

History of CI times
-------------------

At commit 5d32eb7, with the arming latch and the ``en_edges`` and ``trigger_edge`` benches,
``.ci/run`` from a fresh clone with an empty HOME took 13.6 minutes and 89.8 CPU minutes on a
machine of the ``chip`` kind with 8 cores, and the rows of ``delay_generator.toml`` took 714 s of
wall time. Run alone at tt on the same idle machine (``signoff sim``), ``en_edges`` took 64.7 CPU
seconds and ``trigger_edge`` 63.4, so the two add about 11 CPU minutes over their five corners. The
tree before them was run whole on that machine only while other simulations shared it (160 CPU
minutes), so the figure of 63.5 CPU minutes for a988672 below compares machines as well as trees.

``.ci/run`` from a fresh clone with an empty HOME took 10.6 minutes and 63.5 CPU minutes (user plus
system) at commit a988672, with the resized mirror and ramp, on a machine of the ``chip`` kind with
8 cores, where the rows of ``delay_generator.toml`` took 552 s of wall time. Right after it on the
same machine, commit bd4dd74, before the resize, took 11.9 minutes and 69.7 CPU minutes (624 s for
those rows). The jitter bench's runs took about 1.0 minute in both, summed over its five corners. On
an earlier machine of the same kind, ``.ci/run`` took 15.3 minutes and 92.8 CPU minutes at commit
67aa891 (794 s for those rows) and 15.7 minutes and 95.1 CPU minutes at bd4dd74. The trees before
67aa891 were not run again on those machines, so the figures that follow compare only among
themselves. On an earlier machine of the same kind, ``.ci/run`` took 13.8 minutes and 77.8 CPU
minutes at commit 9535b91. Right after it on the same machine, the tree before the trim loop
(c5eb1ee, whose benches are those of d74e671) took 10.7 minutes and 61.1 CPU minutes, and tree
7ef5b30, from before the steps were chosen by the step check, 20.4 minutes and 124.0 CPU minutes.
Against 7ef5b30 the CPU ratio is 0.63 with the trim loop and 0.49 without it, so the aim of half the
CPU of 7ef5b30 with the trim loop added is missed. The ``trim_loop`` bench took 25.9 CPU minutes for
its five corners when run alone (``signoff sim signoff/delay_generator.toml trim_loop``, 5.4
minutes), because each corner runs 1.51 us of the flat macro at a 30 ps step beside the Python
procedure (``doc/notes/trim_loop-step.rst``). In the CI run the rows of ``delay_generator.toml``
took 738 s of wall time, and wake_settle and trim_loop the largest shares, about 24 and 20 minutes
of run time. The earlier session's machine of the same kind ran d74e671 in 8.4 minutes and 47.8 CPU
minutes and 7ef5b30 in 100.0 CPU minutes (0.48), so CPU minutes compare only between runs on one
machine.

The record of the step check follows. It is written by ``make step-check`` into
``doc/step_check_record.rst`` and is not edited by hand.

.. include:: step_check_record.rst
