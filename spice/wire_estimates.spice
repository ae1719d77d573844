* Estimated wire loads of the top level. They are inserted into the copy of the top that
* schematic runs simulate, and never into the netlist that LVS reads.
* IOUT crosses the 45 um mirror array, the rest are short local runs
CwIOUT IOUT VSS 8f
CwRAMP RAMP VSS 3f
CwTRIP TRIP VSS 2f
CwPRE_B PRE_B VSS 3f
CwDIS DIS VSS 3f
CwDIS_B DIS_B VSS 3f
CwLATCHED LATCHED VSS 2f
CwOUT OUT VSS 10f
CwIREF IREF VSS 10f
CwTRIG TRIG VSS 5f
