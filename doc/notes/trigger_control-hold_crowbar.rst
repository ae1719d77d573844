trigger_control: crowbar current while a trigger is held
========================================================

In the first cut PRE_B followed ARM alone, so the precharge stayed off for as
long as TRIG was high. After the trip RAMP parked just under V_trip, and the
trip inverter sat at its threshold with both devices on. The pulse_train bench
with its 1 us held trigger and 0.5 us of rest gave, on the schematic with
estimated wire loads:

======  =================  =====================
Corner  Held current (uA)  Rest, TRIG low (uA)
======  =================  =====================
tt      79.6               39.2
fast    158.7              41.7
======  =================  =====================

PRE_B is now NOR(ARM_B, LATCHED), so the precharge comes back on two stages
after the latch sets and RAMP returns to VDD while TRIG is still high. DIS
stays low through LATCHED, so precharge and discharge never overlap. The
held current is now within 1.3 uA of the rest current at tt, slow and fast
(schematic), and the project row ``hold_current`` bounds the difference to
5 uA at every corner.
