* delay_generator: top level joining the five leaves

.subckt delay_generator TRIG EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF OUT VDD VSS

* current reference and trim
Xmirror IREF IOUT EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS mirror_trim

* ramp, trip point, control and output
Xramp RAMP IOUT PRE_B DIS DIS_B VDD VSS ramp_node
Xtrip RAMP TRIP VDD VSS trip_inverter
Xcontrol TRIG EN TRIP PRE_B DIS DIS_B LATCHED VDD VSS trigger_control
Xshaper LATCHED OUT VDD VSS pulse_shaper

.ends delay_generator
