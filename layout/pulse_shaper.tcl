# pulse_shaper: predriver and output driver, LATCHED in on the left, OUT on the right
set cell pulse_shaper
set width 6.0

source [file join [file dirname [info script]] row_cell.tcl]

# devices: n diffusion from 1.0, p diffusion 6.3 to 12.8
device predriver_n nfet_01v8 1.7 3.155 w 4 l 0.15 nf 1 topc 1 botc 0
device predriver_p pfet_01v8 1.7 6.87 w 1.5 l 0.15 nf 1 topc 0 botc 1
device driver_n nfet_01v8 3.67 2.655 w 3 l 0.15 nf 1 topc 1 botc 0
device driver_p pfet_01v8 3.67 9.55 w 6.5 l 0.15 nf 4

rails
rect nwell 0.7 5.6 5.3 $height

# sources to the rails
rect m1 1.365 0 1.595 1.0
rect m1 3.315 0 3.545 1.0
rect m1 1.365 7.8 1.595 $height
foreach x {2.71 3.67 4.63} {
    rect m1 [expr {$x - 0.115}] 12.8 [expr {$x + 0.115}] $height
}

# LATCHED in
rect li 1.535 5.19 1.865 6.065
rect li 0.45 5.45 1.865 5.75
rect mcon 0.565 5.515 0.735 5.685
pad LATCHED 0.65 5.6

# DRIVE: predriver drains, then the driver gates. Fingers 1 and 3 of the
# driver are contacted below and 2 and 4 above, so both rows get a strap.
rect m1 1.805 1.0 2.035 13.3
rect li 1.835 4.19 3.835 4.36
rect li 2.035 5.895 4.075 6.065
rect li 2.035 5.86 2.375 6.1
rect mcon 2.12 5.895 2.29 6.065
rect m1 1.805 5.86 2.35 6.1
rect li 1.835 13.035 4.555 13.205
rect li 1.78 13.0 2.06 13.24
rect mcon 1.835 13.035 2.005 13.205

# OUT: the driver drains, pad beside the fingers
foreach x {3.19 4.15} {
    rect m1 [expr {$x - 0.115}] 5.0 [expr {$x + 0.115}] 6.3
}
rect m1 3.795 4.0 4.025 5.0
rect m1 3.075 5.0 5.65 5.4
pad OUT 5.35 5.2

# power
port_label VDD metal1 0.2 13.9
port_label VSS metal1 0.2 0.1

finish
