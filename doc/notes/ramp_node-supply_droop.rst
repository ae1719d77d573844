Delay moved 2 to 4 % with a 50 mV supply step
=============================================

The droop bench (code 16, a 50 mV step of VDD held from the middle of the ramp
through the trip) gave these changes on the flat extraction of the macro with
RAMP on the nfet_01v8 MOSCAP alone (tree 9535b91, each corner at its own supply
and temperature):

.. list-table::
   :header-rows: 1

   * - Step
     - tt
     - slow
     - fast
     - sf
     - fs
   * - VDD -50 mV (%)
     - +2.46
     - +4.08
     - +2.07
     - +2.24
     - +2.88
   * - VDD +50 mV (%)
     - -2.38
     - -3.70
     - -2.09
     - -2.16
     - -2.75
   * - VSS +50 mV (%)
     - +3.22
     - +4.77
     - +2.83
     - +2.73
     - +3.90

RAMP kept its charge against VSS while the trip point moved by about 0.37 of
the step, and the gates after the trip slowed down with the lower supply. Both
lengthen the delay for a dip.

The fix splits the ramp capacitance. A MIM capacitor from RAMP to VDD
(top plate on RAMP) now carries most of it, and the MOSCAP went down to
W = 0.42 um at the same L = 3.8 um, which keeps its low threshold. A step of
VDD then moves RAMP with it. The MIM's share has to be larger than the trip
point's slope, for two reasons. While the ramp runs, IOUT sits a gate-source
voltage below DIS, which follows VDD. A dip therefore takes charge off IOUT's
node as well, and the mirror draws that charge instead of RAMP's. On the
extraction the ramp behaved as if about 0.55 of it followed VDD when the MIM
carried about 0.8. At slow the gates after the trip also add about 0.8 % for
the dip.

Sizing was done first in decks outside the project, on the same flat
extraction with the MOSCAP and a MIM edited into the netlist (code 16,
20 ps step). The table gives the larger change of the two VDD steps.

.. list-table::
   :header-rows: 1

   * - MIM (um), trip inverter
     - tt
     - slow
     - fast
     - sf
     - fs
   * - 7.0, as drawn
     - 0.47
     - 1.29
     - 0.50
     - 0.47
     - 0.27
   * - 7.5, as drawn
     - 0.66
     - 1.01
     - 0.66
     - 0.64
     - 0.50
   * - 8.0, as drawn
     - 0.83
     - 0.75
     - 0.81
     - 0.80
     - 0.70
   * - 7.5, both devices twice as wide
     - 0.73
     - 0.67
     - 0.66
     - 0.72
     - 0.56
   * - 7.5, three times as wide
     -
     - 0.44
     -
     -
     -
   * - 7.5, nfet_01v8_lvt on the n side
     - 0.73
     - 0.24
     - 0.66
     -
     -

With the trip inverter as drawn, only an 8 um MIM held slow under 1 %, and
that made the slow delay at code 16 6.7 % longer than before, about four codes
higher in the trim at its high capacitor corner. A faster trip
stage at slow was therefore tried. The lvt n side gave the best droop figure,
but its trip point fell to 0.77 V at slow and the capacitor kept only 5 mV above
its threshold at code 31. Three times the width was not drawn, since twice the
width already held every corner under 0.75 % in this trial. We took twice the width (pfet_01v8_lvt W = 6 um, nfet_01v8 W = 4.6 um, same
ratio and lengths), which keeps the trip point and its drift and also shortens
the halt (see trip_inverter-halt_depth.rst).

The drawn MIM added about 6 fF of RAMP wiring to VDD under the plate, and the
first drawn size of 7.5 um made slow trim at code 27 at 1.8 V and 27 C. The
MIM is now 7.3 um (112 fF typical, 129 fF at the high corner). On the drawn and
extracted macro (``signoff sim ... droop``, 10 ps step) the VDD figure is 0.69,
0.80, 0.65, 0.68 and 0.50 % at tt, slow, fast, sf and fs, and the trim picks
codes 24 at slow, 10 at fs and 8 at fast.

A step of the macro's VSS is now small at tt, fast, sf and fs (0.10 to
0.64 %), but 1.45 % at slow. We put that down to the gates after the trip,
which slow down with the smaller supply while RAMP no longer follows VSS, but
the bench does not separate the two. No row covers the VSS step.
