trigger_control: the NOR stacks remembered the last trigger
===========================================================

The recovery bench at slow (schematic) found the next delay early by 9 ps
after a 3 ns TRIG low phase and by 17 ps after 1 ns, against a quarter step
of 16 ps, so the shortest low time came out at 2 ns. The first trigger after
the operating point was also 11 ps later than a trigger after 30 ns of rest,
and the 50 MHz train spread by 6.9 ps at tt.

Probing the macro showed RAMP, IOUT and the bias lines identical at every
trigger. Only the TRIG to DIS edge moved, from 361 ps on the first trigger to
336 ps after a 1 ns low phase. In the DIS and DIS_EARLY NORs and in the PRE_B
NOR the ARM_B PMOS sat next to VDD, so the series nodes below it were left
floating after each trigger and discharged by leakage over tens of
nanoseconds. The charge left on them decided how fast DIS rose.

We moved the ARM_B PMOS to the output of each stack. The devices above it are
on whenever the part rests, so the series nodes sit at VDD before every
trigger. After the change the error is under 0.4 ps for low phases of 1 to
3 ns at slow, the shortest low time is 1 ns at slow and 0.5 ns at tt and fast,
and the 50 MHz spread at tt is 0.36 ps (recovery and pulse_train benches on
the schematic with estimated wire loads). A 0.5 ns low phase still gives a
late trigger at slow (92 ps), because the stop latch has not cleared by then.
