model: one levels deck too slow at slow
=======================================

The model's block figures first came from one deck that held the trip inverter with its
trigger_control load, the mirror and ramp node with RAMP forced, and a second mirror for IOUT's
capacitance, and that ran every operating point and every AC point in turn. At tt it took 2.5
minutes. At slow, -40 C, each AC point's operating point needed dynamic gmin stepping through
the whole circuit. After 4 minutes the deck had reached 15 of its 261 AC points, so the bench
would have run for about an hour.

The deck is now split by what each figure needs: the trip point alone, the per-code levels, and
one small deck for each capacitance table (RAMP alone, the discharging node and IOUT alone, at
codes 0, 16 and 31). The bench runs them side by side, and the whole model bench takes about
35 seconds at slow. The figures at tt did not change.
