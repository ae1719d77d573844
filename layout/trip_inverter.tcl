# trip_inverter: one inverter, RAMP in on the left, TRIP out on the right
set cell trip_inverter
set width 3.6

source [file join [file dirname [info script]] row_cell.tcl]

# devices: n diffusion 1.0 to 3.3 in two fingers, p diffusion 4.6 to 10.6
device mn nfet_01v8 1.8 2.305 w 2.3 l 0.35 nf 2 topc 1 botc 0
device mp pfet_01v8_lvt 1.8 7.42 w 6 l 0.35 nf 1 topc 0 botc 1

rails
rect nwell 0.7 4.0 2.9 $height

# sources to the rails
rect m1 1.045 0 1.275 1.0
rect m1 2.325 0 2.555 1.0
rect m1 1.365 10.6 1.595 $height

# gates and RAMP
rect li 1.305 3.49 2.295 3.66
rect li 1.625 3.49 1.975 4.365
rect li 0.45 3.49 1.975 4.08
rect mcon 0.565 3.815 0.735 3.985
pad RAMP 0.65 3.9

# drains and TRIP
rect m1 1.685 3.3 1.915 4.05
rect m1 2.005 3.75 2.235 4.6
rect m1 1.685 3.75 3.0 4.05
pad TRIP 2.95 3.9

# power
port_label VDD metal1 0.2 13.9
port_label VSS metal1 0.2 0.1

finish
