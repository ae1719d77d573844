Discharge switch drop at slow
=============================

With nfet_01v8 W = 8 um, L = 0.15 um for the discharge enable (DIS) and the
dump, the drop across the on DIS switch at the lowest RAMP was 74 mV at ss,
1.62 V, -40 C and 49.4 uA. The limit is about 50 mV.

The switch gate sits at VDD, so it only enters the triode region once RAMP
falls below VDD minus its own Vgs at the ramp current. At slow that level is
0.74 V, the same as the lowest RAMP (0.73 V), so the switch ends the ramp
barely out of saturation. Widening nfet_01v8 helps slowly because the body
effect raises its threshold at the same time.

Both steering devices are now nfet_01v8_lvt, W = 6 um, L = 0.15 um. The drop at
slow is 34 mV, and IOUT rises to 0.82 V at slow in the dump state, which also
gives the mirror more headroom. The dump stays the same size as DIS so that
IOUT does not step when the current is steered.
