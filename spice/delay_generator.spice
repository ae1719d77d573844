* delay_generator: top level joining the five leaves
* Wire capacitances are estimates for a core of about 70 x 70 um until the layout is extracted.

.subckt delay_generator TRIG EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF OUT VDD VSS

* current reference and trim
Xmirror IREF IOUT EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS mirror_trim

* ramp, trip point, control and output
Xramp RAMP IOUT PRE_B DIS DIS_B VDD VSS ramp_node
Xtrip RAMP TRIP VDD VSS trip_inverter
Xcontrol TRIG EN TRIP PRE_B DIS DIS_B LATCHED VDD VSS trigger_control
Xshaper LATCHED OUT VDD VSS pulse_shaper

* estimated wire loads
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
.ends delay_generator
