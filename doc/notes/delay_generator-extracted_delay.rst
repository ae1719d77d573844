delay_generator: the drawn wiring lengthens the delay by 8 %
============================================================

The first sign-off run on the extracted macro gave an untrimmed delay of
5.27 ns at tt, against 4.88 ns on the schematic with the estimated wire loads
of ``spice/wire_estimates.spice``. The estimates had 8 fF on IOUT and 2 to
3 fF on TRIP and the control nets. The extraction gives 26.9 fF on IOUT
(the mirror's row lines and the drains of 95 cascodes, coupling included),
9.0 fF on TRIP, 9.7 fF on LATCHED and 47 fF of wiring inside
trigger_control, so the ramp takes more charge and the stop path is slower.
The halt below V_trip grew from 150 to 173 mV at slow, and the capacitor's
margin fell from 71 to 48 mV.

The trim absorbs the shift. Every corner now trims 6 to 9 codes higher (tt at
20, the slow mismatch samples at 20 to 24, none at 31), and every locked row
holds on the extracted macro. The IOUT wiring stays over its budget of about
20 fF, and the halt depth stays in the pending list.
