# ramp_node: ramp capacitors, precharge switch and the IOUT steering pair
set cell ramp_node
set width 9.6

source [file join [file dirname [info script]] row_cell.tcl]

# devices: capacitor and steering pair in the substrate, precharge switch in the well
device cap nfet_01v8 3.09 1.55 w 0.72 l 3.8 nf 1 topc 1 botc 0
device steer nfet_01v8_lvt 6.7 4.3 w 6 l 0.15 nf 2
device precharge pfet_01v8 5.98 9.98 w 2 l 0.15 nf 1 topc 1 botc 0

rails
rect nwell 0.7 8.3 [expr {$width - 0.7}] $height

# capacitor source and drain to VSS
rect m1 0.93 0 1.16 1.2
rect m1 5.02 0 5.25 1.2

# RAMP: capacitor gate, DIS drain, precharge drain, then met2 to its pad
rect li 4.6 2.0 6.305 2.25
rect m1 6.105 7.3 6.335 8.8
rect m1 6.09 4.11 6.35 4.49
rect via1 6.09 4.17 6.35 4.43
rect m2 6.06 4.12 9.1 4.48
pad RAMP 8.8 4.3 0

# VSS shields on either side of the RAMP line
rect m1 7.65 0 7.95 5.5
rect m2 6.06 3.15 9.1 3.45
rect m2 6.06 5.15 9.1 5.45
rect via1 7.67 3.17 7.93 3.43
rect via1 7.67 5.17 7.93 5.43

# IOUT: shared source of the steering pair, pad near the top
rect m1 6.585 7.3 6.815 12.6
pad IOUT 6.5 12.6

# VDD: dump drain and precharge source
rect m1 7.065 7.3 7.295 $height
rect m1 5.625 10.8 5.855 $height

# gates, each on li to a pad on the right
rect li 5.815 11.035 9.1 11.205
rect li 8.5 10.8 9.1 11.4
rect mcon 8.715 11.015 8.885 11.185
pad PRE_B 8.8 11.1
rect li 6.295 0.94 9.1 1.11
rect li 8.5 0.94 9.1 1.6
rect mcon 8.715 1.215 8.885 1.385
pad DIS 8.8 1.3
rect li 6.775 7.49 9.1 7.66
rect li 8.5 7.49 9.1 8.2
rect mcon 8.715 7.815 8.885 7.985
pad DIS_B 8.8 7.9

# MIM capacitor over the devices
# The plate reaches 0.24 um past the left edge, because unrelated met3 must stay
# 1.34 um from capm (capm.11, capm.2b) and the macro puts met3 on the pads at x 8.8.
# Its top edge must stay under y 11.0 for the same reason, since the macro's met3 on IOUT
# starts at y 12.35.
rect m3 -0.24 2.16 7.34 10.99
rect mimcap -0.1 2.3 7.2 10.85
rect mimcc 0.1 2.5 7.0 10.65
rect m4 0.0 2.4 7.1 10.75

# top plate down to the RAMP pad
rect m4 7.0 3.55 9.05 4.05
rect m3 8.55 3.55 9.05 4.55
rect via3 8.64 3.64 8.96 3.96
rect via2 8.66 4.16 8.94 4.44

# bottom plate up to the VDD rail
rect m3 0 10.85 0.8 13.98
rect via2 0.26 12.96 0.54 13.24
rect m2 0.1 12.85 0.7 13.98
rect via1 0.27 13.63 0.53 13.89

# power
port_label VDD metal1 0.2 13.9
port_label VSS metal1 0.2 0.1

finish
