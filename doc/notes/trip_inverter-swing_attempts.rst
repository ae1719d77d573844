Ramp swing moves more than 13 % with supply, three attempts
==========================================================

The project row ``trip_point_swing`` asks that the swing VDD - V_trip stay
within 87 to 113 % of its value at 1.8 V and 27 C over 1.62 to 1.98 V and
-40 to 85 C. The trip point of a static inverter is close to
V_trip = a + s VDD with s of 0.37 to 0.40, so the swing moves by (1 - s) of the
supply step. For the 0.18 V from 1.8 to 1.62 V and a swing of 0.86 V that is
already 12.6 to 13.2 % before temperature adds its 1.5 %. Only a larger s keeps
the swing within the row, and s grows only when the p device dominates, which
brings back the threshold drift of the PMOS that the balanced inverter was
chosen to avoid.

Three attempts, each in decks outside the project on the flat extraction of
tree 9535b91 with the trip inverter's devices edited, run at fs (the worst
corner) at the nine supply and temperature points of the vtrip bench:

.. list-table::
   :header-rows: 1

   * - Trip inverter
     - Swing relative to 1.8 V, 27 C (%)
   * - pfet_01v8_lvt 6 um, nfet_01v8 4.6 um, L = 0.35 um (drawn)
     - 84.4 to 115.4
   * - p 9 um, n 4.6 um, L = 0.35 um
     - 83.7 to 116.3
   * - p 12 um, n 4.6 um, L = 0.35 um
     - 83.0 to 117.0
   * - p 6 um, n 4.6 um, both L = 0.5 um
     - 85.0 to 114.8

A heavier p side raised s (0.48 at 27 C with 12 um) but moved the trip point
with temperature by more than it gained on supply. Longer devices cut the
temperature term a little, but they lengthen the trip lag, which the halt and
the supply step need short (the first halt attempt shortened both devices for
that reason). None of the three meets the row. The locked row that
this one stands for, the delay trimmed at 1.8 V and 27 C over supply and
temperature, holds on the extracted macro (see the README), so the row stays
in ``signoff/pending`` with its best figure.
