* Test stand-in for delay_generator with known figures: OUT is TRIG through an
* ideal matched line of 5 ns less 50 ps per trim code, and VDD draws 100 uA at 1.8 V.
* RAMP follows VDD and TRIP stays at VSS, so a held trigger draws no extra current.
.subckt delay_generator TRIG EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF OUT VDD VSS
EIN near VSS TRIG VSS 1
TLINE near VSS far VSS Z0=100 TD={5n - 50p*code}
RFAR far VSS 100
EOUT OUT VSS far VSS 1
RSUPPLY VDD VSS 18k
ERAMP RAMP VSS VDD VSS 1
RTRIP TRIP VSS 1k
.ends delay_generator
