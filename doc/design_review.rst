Design review
=============

The plan of the delay generator was read before any circuit existed by readers who had only the
specification, the locked limits and the plan. Each one worked concrete cases by hand from the kit's
model files, so every figure below is an estimate until the named run confirms or clears it. The
plan was fixed as each row says, and no limit was eased. A later second reading added case S1.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A trip inverter with a strong PMOS trips at VDD minus abs(V_tp). At L = 0.15 um that threshold
       drifts about 2.3 mV/K, so a part trimmed at 1.8 V and 27 C runs to about 5.9 ns at 1.98 V
       and -40 C at tt and fs, on the 18 % limit.
     - blocks the supply and temperature row
     - Balanced trip inverter with n and p lengths of at least 0.5 um, sized so their threshold
       drifts cancel at the trip point. The swing is then about half the supply.
     - Project row ``trip_point_swing`` (bench ``vtrip``) at every corner, then the trim bench
       over supply and temperature.
   * - R2
     - The stop loop (trip lag, shaper stages, the DIS gate, the steering pair) takes 0.4 to 0.6 ns
       at slow. At code 31 the ramp falls 0.23 V/ns, so RAMP halts 90 to 200 mV under V_trip and
       the capacitor comes within 0 to 50 mV of its threshold.
     - blocks ``capacitor_inversion``
     - DIS is pulled low by one static stage from TRIP, the trip stage has current to spare at
       its crossing, the halt is budgeted at 60 mV at slow, and the capacitor's geometry is
       chosen for a low threshold.
     - ``inversion`` bench at codes 0 and 31 (margin, V_trip, halt depth, crossing to DIS),
       project row ``halt_depth``.
   * - R3
     - Without a latch the halted ramp floats, and the precharge switch's leakage (about 1 nA at
       ff and 85 C) lifts it back over V_trip within tens of ns. A trigger held high then gives a
       second output edge.
     - breaks the main function
     - A stop latch in trigger_control, set by TRIP and cleared while TRIG is low, holds DIS off
       and OUT high until TRIG falls.
     - ``pulse_train`` with one trigger held high for 1 us, at every corner.
   * - R4
     - 200 fF over a 0.756 V swing at 40 uA gives a 3.8 ns ramp, so typical parts trim near code 10
       and the slow corner with its worst mismatch sample pins at code 31. The slow fixed delay is
       nearer 1.2 to 1.5 ns than 1.0 ns.
     - erodes ``untrimmed_delay``, can block ``mismatch_trim``
     - The ramp is sized for about 180 fF effective at a 0.9 V swing, so that tt trims near code 12
       and slow near 20. The fixed delay at slow is taken from a bench.
     - ``trim`` bench at tt and slow (chosen codes), ``mismatch_trim`` (codes of all samples and
       the count pinned at 31).
   * - R5
     - With EN low grounding the bias lines, only IREF's 10 uA recharges them, so the first 0.2 to
       0.5 us of triggers after EN rises are lost or late. A TRIM write pulls charge off the
       cascode line while the units sit 30 to 50 mV above saturation, which disturbs triggers for
       up to 0.7 us.
     - minor for the locked rows
     - EN turns off only the output branches, and the reference and both bias lines stay biased
       from IREF. The units keep 100 mV above saturation at slow where compliance allows. The
       datasheet states a wake-up and a settle time, each under 200 ns, and the trim procedure
       waits them out.
     - Not built yet: a 50 MHz deck with EN stepped high and with TRIM stepped 15 to 16 and 8 to
       24 at tt and slow. It stands in the pending list.
   * - S1
     - ``model_agreement`` compares trimmed delays. If the model and the transistors were each
       trimmed on their own, both would land near 5.0 ns whatever the model's error. With the
       model's C_ramp 15 % high at typical, the transistors trim to code 12 (4.97 ns) and the
       model to code 21 (4.97 ns), so the row reads 0 % while the model is 13 % off at code 12.
     - would hide a wrong model
     - Only the transistors are trimmed. The model is then evaluated at that same code and the two
       delays are compared.
     - Not built yet: the model bench carries this rule, and the row stands in the pending list.

Checked in the same reading and found sound: the (48 + code) weighting (largest step about 1.6
times the mean step and 1.8 % of the delay), the 2 % and 3 % error budgets, the supply current near
75 to 85 uA, steering-pair headroom at slow, precharge recovery in a 10 ns low phase, the reference
leg's local loop, and about 550 transients for one whole sign-off run.
