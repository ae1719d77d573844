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
       over supply and temperature. The row is still missed (84.2 to 115.7 %) after three recorded
       attempts (``doc/notes/trip_inverter-swing_attempts.rst``), and the locked row holds.
   * - R2
     - The stop loop (trip lag, shaper stages, the DIS gate, the steering pair) takes 0.4 to 0.6 ns
       at slow. At code 31 the ramp falls 0.23 V/ns, so RAMP halts 90 to 200 mV under V_trip and
       the capacitor comes within 0 to 50 mV of its threshold.
     - blocks ``capacitor_inversion``
     - DIS is pulled low by one static stage from TRIP, the trip stage has current to spare at
       its crossing, the halt is budgeted at 60 mV at slow, and the capacitor's geometry is
       chosen for a low threshold.
     - ``inversion`` bench at codes 0 and 31 (margin, V_trip, halt depth, crossing to DIS),
       project row ``halt_depth``. The row is still missed (73 to 118 mV) after three recorded
       attempts (``doc/notes/trip_inverter-halt_depth.rst``), and ``capacitor_inversion`` holds
       with 95 mV at slow.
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
     - ``wake_settle`` bench at every corner (EN stepped high from an EN-low operating point,
       TRIM writes 15 to 16 and 8 to 24, 50 MHz trigger), project rows ``wake_up_time`` and
       ``trim_settle_time``, each under 200 ns.
   * - S1
     - ``model_agreement`` compares trimmed delays. If the model and the transistors were each
       trimmed on their own, both would land near 5.0 ns whatever the model's error. With the
       model's C_ramp 15 % high at typical, the transistors trim to code 12 (4.97 ns) and the
       model to code 21 (4.97 ns), so the row reads 0 % while the model is 13 % off at code 12.
     - would hide a wrong model
     - Only the transistors are trimmed. The model is then evaluated at that same code and the two
       delays are compared.
     - ``model`` bench at every corner: it trims the drawn macro's extraction with the production
       procedure at the corner's own supply and temperature, and evaluates the model at the code
       that this chose. Row ``model_agreement``, 3 % at most (0.49 to 0.84 %).

Checked in the same reading and found sound: the (48 + code) weighting (largest step about 1.6
times the mean step and 1.8 % of the delay), the 2 % and 3 % error budgets, the supply current near
75 to 85 uA, steering-pair headroom at slow, precharge recovery in a 10 ns low phase, the reference
leg's local loop, and about 550 transients for one whole sign-off run.

A third reading looked at the built schematic's waveforms and at the plan for the layout, the
model and the logic. Cases H1 to H3 come from transients of the first cut, P1 to P5 from hand
estimates of the layout, model and logic plans.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - After the trip RAMP parks just under V_trip, so the trip inverter conducts through both
       devices while TRIG stays high. With a trigger held for 1 us the supply was 79.6 uA against
       39.2 uA at rest at tt, and 158.7 uA against 41.7 uA at fast (pulse_train, schematic).
     - wastes up to 120 uA per column while TRIG is high
     - PRE_B = NOR(ARM_B, LATCHED), so the precharge returns once the latch is set. The held
       current is now within 1.3 uA of the rest current at every corner.
     - Project row ``hold_current`` (bench ``pulse_train``, held current less rest current,
       5 uA at most) at every corner. ``function_pulses`` still counts the held trigger.
   * - H2
     - The ramp was precharged only while TRIG was low, so a short low phase left RAMP short of
       VDD and the next trigger came early.
     - a trigger pattern allowed by the pins can break the trimmed rows
     - The precharge of H1 starts at the trip, so RAMP is full before TRIG falls. The NOR stacks
       in trigger_control were also reordered, because their floating series nodes made the next
       delay depend on the last trigger (``doc/notes/trigger_control-stack_memory.rst``).
     - ``recovery`` bench at every corner (low phases of 3, 2, 1 and 0.5 ns after full triggers
       at codes 0 and 31), project row ``recovery_low_time``, 1 ns at most.
   * - H3
     - A trigger 20 ns after EN rises came 6 to 7 % early on the schematic.
     - minor for the locked rows
     - As R5. On the extracted macro the wake-up first came to 205 to 245 ns, so the decaps on VC
       were removed (``doc/notes/mirror_trim-vc_decap_wake.rst``).
     - ``wake_settle`` bench and project row ``wake_up_time``, as R5.
   * - P1
     - IOUT is part of the ramp's capacitance. A model built from RAMP's charge alone is about 7 %
       short, and long IOUT wires in the array eat the supply and temperature margin.
     - blocks ``model_agreement``, erodes the supply and temperature row
     - IOUT is collected on one short line per row, away from VB. The model must add the charge
       that IOUT gives up.
     - The extracted IOUT wiring is reported in the README (27.1 fF in the macro with its coupling,
       over the budget of about 20 fF). The model adds Q_iout, and the ``model`` bench prints its
       error without it as well: 2.1 to 9.7 % short, against 0.49 to 0.84 % with it.
   * - P2
     - The inversion bench read the capacitor's threshold from a device inside the macro, which a
       flat extraction renumbers, so the row would have failed the moment the layout was listed.
     - breaks a met locked row at the layout step
     - The threshold comes from a bench copy of the MOSCAP at the drawn W and L, biased at the
       lowest RAMP of each run. Probes reach only nets that the top cell labels.
     - ``inversion`` bench on the extracted macro at every corner (48 mV of margin at slow).
   * - P3
     - With only the leaves drawn, the nets between them would lose their estimated loads and
       gain nothing, and the top's LVS would fail on ideal capacitors.
     - would sign off rows on a netlist that is not the drawn macro
     - The whole macro is drawn and listed with its layout, so every macro bench simulates its
       flat extraction. The wire estimates live in ``spice/wire_estimates.spice`` and enter only
       the copy of the top that schematic runs simulate.
     - ``signoff/delay_generator_macro.toml`` (the top's DRC and LVS) and the sign-off run, whose
       netlists are the extracted ones. The trim bench first simulated the extracted leaves under
       the plain top and so missed the top-level wiring (``doc/notes/trim_bench-plain_top.rst``).
   * - P4
     - A trip lag taken from a stiff ramp into a small load misses the soft, current-driven RAMP
       and the real TRIP load, an error of 2 to 4 % of the delay at slow.
     - erodes ``model_agreement`` at slow
     - The model takes the lag from a current into the ramp capacitor, with trigger_control as
       TRIP's load, at the currents of codes 0, 16 and 31, and fits it against 1/sqrt(slope).
     - ``model`` bench at every corner, row ``model_agreement`` (1.08 % at slow).
   * - P5
     - The one-bit search lands up to one step above the boundary, and the sampling flip-flop
       decides late by its setup and insertion delay, so with matched paths the logic trim lands
       near 4.88 to 4.95 ns at slow.
     - the logic trim can leave the 2 % window
     - The reference edge is placed to centre the result, and the bench's sampler carries the
       setup and insertion delays that the flow reports.
     - ``logic_bench`` (90 cases: every corner's model table, the slow and fast samplers of the
       routed trim search, gain and shift offsets), row ``logic_bench``, 0 failures. With the
       reference edge 4.945 ns after TRIG the search lands between 4.959 and 5.044 ns. On the
       transistors, ``trim_loop`` (the kit's flip-flop and clock buffer, the extracted macro)
       lands between 4.978 and 5.022 ns at the five corners, rows ``trim_loop_delay`` and
       ``trim_loop_code``.

Checked in that reading and found sound: the re-precharge of H1 (DIS falls one stage after TRIP
and PRE_B two stages later, so precharge and discharge never overlap), the IREF n-well, the area
and the supply current near 80 uA at tt.

A fourth reading looked at the signed-off macro on its flat extraction under conditions that no
row sets (H4 to H7), with decks kept outside the project at tt, slow and fast, code 16, and then
at the plan for the trim loop, CI time and a supply-tracking ramp, with short trials on the
extraction and the kit's standard cells (Q1 to Q3).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H4
     - A 50 mV dip of VDD held from the middle of the ramp through the trip moves the delay by
       +2.5 % at tt, +4.2 % at slow and +2.1 % at fast. RAMP hangs on a capacitor to VSS while
       the trip point follows about 0.37 of the dip, and at slow the stages after the trip slow
       down as well.
     - a supply bounce of the column ADC eats the 2 % trim window
     - A MIM capacitor from RAMP to VDD carrying about 0.6 of the ramp's capacitance, sized on a
       droop bench at the five corners.
     - ``droop`` bench at every corner (code 16, VDD and VSS each stepped 50 mV both ways from
       mid-ramp), project row ``supply_droop``, 1 % at most: 0.69, 0.80, 0.65, 0.68 and 0.50 %
       at tt, slow, fast, sf and fs on the drawn split ramp (MIM 7.3 x 7.3 um to VDD, MOSCAP 0.42 um wide, trip inverter
       twice as wide), against 2.46, 4.08, 2.09, 2.24 and 2.88 % before
       (``doc/notes/ramp_node-supply_droop.rst``). The VSS step, which no row bounds, moves the
       delay by 0.10, 1.45, 0.13, 0.20 and 0.64 %.
   * - H5
     - The trim search has only run against the model's delay tables and a sampler described by
       the flow's timing figures, so the loop of logic, sampler and transistors is not shown at
       any corner.
     - the on-chip trim is unproven on the macro
     - Run the state machine in Icarus inside ngspice, with the kit's flip-flop and clock buffer
       at transistor level and the flat extraction, at each corner's own supply and temperature.
     - ``trim_loop`` bench at every corner, rows ``trim_loop_delay`` (third trigger after done,
       4.978 to 5.022 ns) and ``trim_loop_code`` (the same code as the Python procedure at every
       corner). Its first run found done rising before the last write had settled, up to 5.14 ns
       on the first triggers at sf, so the search now waits before done
       (``doc/notes/trim_search-done_before_settle.rst``).
   * - H6
     - CI took 41.9 minutes (267 CPU minutes) on one machine of this kind and 17.9 minutes on
       another. Every transient ran at a 20 ps step by habit, the DC sweeps at 0.5 to 1 mV solved
       the whole circuit at each of up to 4,001 points, each trim delay paid for parsing the deck,
       and the planted mirror fault reran the 32-code sweep at five corners.
     - CI can miss its time limit on a slower machine
     - Steps chosen by an accuracy check against a 10 ps run, DC sweeps at a step that
       interpolation resolves, one ngspice session per trim run, and the mirror fault aimed at the
       mirror's own current steps (a sweep of 32 operating points).
     - ``make step-check`` (``doc/step_check.rst``) at tt and slow on every bench whose step
       changed, and the CPU time of ``.ci/run`` against the tree before the change, both run on
       one machine (README). The check also showed three habitual steps too coarse (inversion,
       code sweep, pulse train), now finer, and one figure of ``wake_settle`` that no step holds
       (``doc/notes/wake_settle-knife_edge.rst``). With the trim loop added the ratio is 0.63,
       above the half that was aimed at, since ``trim_loop`` takes about 26 CPU minutes (README).
   * - H7
     - The jitter bench estimated at code 16, while the macro runs at the code that its trim
       chose. At fast that code carries about 15 % more current, and the model gave 4.5 ps there
       against 5.4 ps from the bench at code 16.
     - the stretch figure misstates the macro in use
     - The jitter bench runs the production trim at 1.8 V and 27 C first and estimates at that
       code, printing the code-16 figure beside it.
     - ``jitter`` bench at every corner (``code``, ``rms_ps``, ``rms_code16_ps``). At the trimmed
       codes 20, 24, 18, 26 and 15 it gives 4.34, 3.42, 5.26, 4.24 and 4.31 ps, against 4.62, 3.82,
       5.42, 4.91 and 4.24 ps at code 16. The stretch row still misses at fast.
   * - Q1
     - Sizing the MIM by dV_trip/dVDD of about 0.5 undersizes it. On the extracted trip inverter
       the slope is 0.37 to 0.40, and at slow the stages after the trip add about 2 % for the
       dip, so 100 fF left +1.6 % at slow where 130 fF gave +0.9 %.
     - would block the droop row at slow
     - Size the MIM from the droop bench at all five corners, and try a faster trip stage at slow.
     - ``droop`` bench, as H4. The MIM was sized on trial decks at the five corners, and a
       faster trip stage was tried there (twice and three times the width, an lvt n side). Twice
       the width was taken, which also cut the halt at slow from 173 to 115 mV.
   * - Q2
     - The MIM follows the kit's capacitor corner (high at slow) and the MOSCAP does not. With
       130 fF the slow delay at code 16 grows 7.6 %, slow trims near code 30 and the worst of
       today's mismatch samples would pin at code 31.
     - would erode ``mismatch_trim`` and ``trimmed_delay`` at slow
     - Budget the reach again, with about 6 % less total capacitance or more base current, so
       that slow trims near code 24.
     - ``trim`` bench codes at every corner and ``mismatch_trim``. With the MIM at 7.3 um the
       codes at 1.8 V and 27 C are 15, 24, 8, 21 and 10 (tt, slow, fast, sf, fs), and the 50
       mismatch samples at slow trim to codes 20 to 23, none at 31. A first draw at 7.5 um had slow
       at code 27, because the plate adds about 6 fF of RAMP wiring to VDD.
   * - Q3
     - An aim in minutes names no machine, and the steps of transients alone leave the DC sweeps
       (vtrip, the jitter bench's trip point) untouched.
     - the CI aim would not hold on a slower machine
     - The aim is a ratio of CPU time between the old and new trees on one machine, and the DC
       sweeps run at a coarse step with the crossing interpolated.
     - As H6.

Checked in that reading and found sound: the recovery after a full trigger and a 1 ns low phase
(within 0.1 % at tt, slow and fast), twice the output load (+0.5 to +1.2 %), the supply current
with EN low (20 nA at tt, 2.6 uA at fast with TRIG toggling at 50 MHz), and the wake-up, which the
datasheet states. A trigger shorter than the delay followed by a 1 ns low phase leaves RAMP short
of VDD and the next delay 1 to 10 % early, which the 8 ns high time of the TRIG pin excludes.

A fifth reading took the one row of the specification still missed, the jitter stretch row at
fast (H9), and read the plan's levers for it with short trials on copies of the extraction (Q4 to
Q6).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H9
     - The jitter stretch row misses at fast: 5.26 ps at the trimmed code against 5 ps. About
       73 % of the noise power is the output units' channel noise and 21 % the reference units'
       noise on VB.
     - the one row of the specification still missed
     - More ramp current at the same delay (14 reference units instead of 16, 50 base units
       instead of 48, the ramp capacitance scaled with it) and narrower, longer units (0.42 x
       4.4 um instead of 0.5 x 4 um), chosen on the jitter and wake_settle benches together at
       tt, slow and fast (``doc/notes/jitter-stretch_fast.rst``).
     - ``jitter`` bench at every corner with the split by device group. On the redrawn macro the
       larger integral gives 3.79, 2.98, 4.66, 3.65 and 3.83 ps at tt, slow, fast, sf and fs
       (codes 14, 23, 7, 20 and 9), against 4.47, 3.43, 5.52, 4.30 and 4.50 ps before. The
       output units still carry 72 to 76 % of the band's power and the reference units 17 to
       20 %.
   * - Q4
     - Noise pushed below the band's lower edge 1/(2 pi^2 T_ramp) drops out of the band estimate,
       while a ramp of length T still integrates it with the window 4 sin^2(pi f T). A lever
       that moves noise down the spectrum, such as more decoupling on VB, is flattered.
     - the estimate can be flattered by the lever meant to meet it
     - The bench integrates the same spectrum both ways and the row reads the larger. The window
       integral starts at 100 Hz, and the bench fails if starting a decade higher moves it by
       0.1 % or more.
     - ``jitter`` bench (``rms_band_ps``, ``rms_window_ps``, ``rms_ps`` and ``window_moves_pct``
       at the trimmed code and at code 16). The window is the larger at tt, slow, sf and fs and
       the band at fast, and the window moves by less than 0.00002 %. ``tests/test_noise.py``
       checks a white spectrum against S T / (2 C^2), a spectrum below the band, the larger of the
       two in both orders, and a missing or garbled rawfile.
   * - Q5
     - VB's recovery from the charge that trim writes and EN couple in sets wake-up and settle. 2.5
       pF more on VB took settle to 205 ns at tt and wake-up at slow to 205 ns.
     - a decoupling lever breaks the 200 ns rows and the trim search's wait
     - No decoupling is added. Sizes are chosen on wake_settle beside jitter, and the longer
       units with a fourth decap, which took wake-up at slow to 185 ns in trials, keep three.
     - ``wake_settle`` at every corner: wake-up 165, 185, 145, 165 and 165 ns and settle 165,
       165, 145, 145 and 165 ns on the redrawn macro. The trim search waits ten triggers (200 ns)
       after a write and the Python procedure 200 ns, both above the settle.
   * - Q6
     - Units of L = 8 um give 3.9 ps at fast but grow the mirror to about 3,100 um2, past its own
       2000 um2.
     - would break the mirror's area row
     - Not taken. The units are 0.42 x 4.4 um and the array pitch is 1.17 x 5.95 um, and the ramp
       current rises by 18 % instead (about 7 uA of supply).
     - ``mirror_trim`` row ``area``: 41.51 x 47.80 um, 1984 um2. ``supply_current`` 98.5 uA at tt
       against 91.7 uA before.

The same fifth reading ran the extracted macro under two conditions that no row set, the trigger's
edge and EN's edges around a trigger (H8, H10), and tried a small input stage against the edge
term (Q7, Q8).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H8
     - Slower trigger edges add delay, because TRIG drives the gate that makes ARM_B and each
       stage's delay grows with its input's edge. Against 100 ps edges at the source, at code 16,
       300 ps edges added about 0.8 % at tt, 500 ps edges 1.4 % and 1 ns edges 2.6 %.
     - an on-chip edge that differs from the tester's eats the trim window
     - The edge is specified instead of bounded. The production trim takes the edge term out
       when trim and use share the edge, and what it leaves is the term's move over supply and
       temperature. The datasheet gives the curve at every corner and the rule for the edge at
       the pin.
     - ``trigger_edge`` bench at every corner, at 1.8 V and 27 C for the curve and over the nine
       supply and temperature points for the 300 ps term, and the project row
       ``trigger_edge_residual`` (the term's largest move, at most a quarter of the smallest code
       step). At 1.8 V and 27 C the 300 ps term is 41.8, 44.6, 38.0, 37.9 and 45.4 ps
       at tt, slow, fast, sf and fs (0.7 to 1.0 %), 1 ns edges add 2.3 to 3.8 %, and the
       term moves by -5.8 to +7.7 ps over supply and temperature. The reading's 1.0 % for
       300 ps at slow matches the bench's slow term at 1.62 V and -40 C (52.1 ps on 5.27 ns).
       Its 0.5 % at fast was not reproduced: at 1.98 V and 85 C the fast term is 32.8 ps, 0.68 %
       of 4.83 ns.
   * - H10
     - EN rising while TRIG is high started a delay from EN's edge, since ARM_B was NAND(TRIG,
       EN). With TRIG high for 30 ns and EN rising 4 ns in, OUT rose 7.8, 12.3, 6.0, 14.4 and
       6.0 ns after EN at tt, slow, fast, sf and fs, mid-wake, and stayed high until TRIG fell.
     - EN is asynchronous, so about every other wake-up would send the column ADC a sample with
       no trigger edge
     - A NAND latch in trigger_control arms the macro while TRIG is low with EN high and is
       cleared by EN low, and ARM_B is NAND3(TRIG, EN, ARMED) (``doc/notes/trigger_control-en_edge.rst``).
       The stop latch, the precharge and OUT's gating are unchanged, and the cell grew from
       273.3 to 284.1 um2 within its 290 um2.
     - ``en_edges`` bench at every corner and the project rows ``spurious_pulses`` and
       ``missed_pulses``: 0 and 0 at every corner on the redrawn macro, against 2 and 0 before.
       The first trigger after EN rises still gives its pulse, 4.37, 8.70, 4.29, 11.08 and
       4.11 ns after TRIG at tt, slow, fast, sf and fs, inside the wake-up
       (``doc/notes/en_edges-wake_trigger.rst``).
   * - Q7
     - An input stage balanced at VDD/2 ahead of the gate leaves most of the edge term: 500 ps
       edges still added 0.9 % at tt and 1.8 % at slow, and one width ratio puts the threshold at
       0.44 VDD at sf and 0.56 VDD at fs.
     - a bound on the edge term could not be met this way
     - No input stage and no bound on the edge term itself, as H8.
     - As H8.
   * - Q8
     - The same stage added 0.8 uA at 50 MHz, since the gate's input is then charged from VDD
       instead of the TRIG source, and 73 ps at tt and 113 ps at slow, about 1.3 codes of reach.
     - erodes the supply and reach budgets
     - Dropped with Q7. The arming latch of H10 adds no stage on the path from TRIG to ARM_B,
       only one series device under TRIG's, widened so that the edge stays as fast as before.
     - ``supply_current`` and the trim codes at every corner, and the model bench's t_start (TRIG
       to the ramp's start): 98.7 uA at tt against 98.5 uA, the same codes (14, 23, 7, 20 and
       9), and t_start 1.1 to 3.9 ps longer than before the latch.

A sixth reading ran the flat extraction with a slower IREF source, through power-up, and against
the Verilog view (H11).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H11
     - A 2 pF IREF source took wake-up and settle past 200 ns, power-up took 420 to 440 ns, and
       the view lacks the arming latch.
     - misleads a user
     - README, datasheet and view header state them.
     - Transients outside the benches.
