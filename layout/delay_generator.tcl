# delay_generator: the four row cells under the mirror, joined by straight wires on met3 and met4

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# square pad of a layer around a point
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a leaf's met2 pad up to met3, and on to met4 where asked
proc stack {x y {top m3}} {
    square m2 $x $y 0.25
    square m3 $x $y 0.25
    square via2 $x $y 0.14
    if {$top eq "m4"} {
        jog $x $y
    }
}

# met3 to met4 away from any pad
proc jog {x y} {
    square m3 $x $y 0.25
    square m4 $x $y 0.25
    square via3 $x $y 0.16
}

# metal wire of width 0.4 along one axis
proc wire {layer x1 y1 x2 y2} {
    rect $layer [expr {min($x1, $x2) - 0.2}] [expr {min($y1, $y2) - 0.2}] \
        [expr {max($x1, $x2) + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc pin {name layer x1 y1 x2 y2 {use signal}} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
    if {$use ne "signal"} {
        port use $use
        port class inout
    } elseif {$name eq "OUT"} {
        port class output
    } else {
        port class input
    }
}

proc net {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

drc off
load delay_generator -quiet
box values 0um 0um 60um 70um

# clear the old cell, subcells too, so that a leaf that moved is not placed twice
select area
delete

# placement: the row 3 um in from the supply straps, the mirror above with its IOUT pad over the ramp's
set row_x 3.0
set mirror_x 9.0
set mirror_y 15.5
set mirror_w 41.51
set mirror_h 47.8
set width [expr {$mirror_x + $mirror_w}]
set top_y [expr {$mirror_y + $mirror_h}]
set height [expr {$top_y + 2.0}]

place ramp_node $row_x 0
place trip_inverter [expr {$row_x + 9.6}] 0
place trigger_control [expr {$row_x + 13.2}] 0
place pulse_shaper [expr {$row_x + 33.49}] 0
place mirror_trim $mirror_x $mirror_y

# RAMP, ramp_node to trip_inverter, on met3 only
stack 11.8 4.3
stack 13.25 3.9
wire m3 11.8 4.3 13.25 4.3
wire m3 13.25 3.9 13.25 4.3

# control outputs back to ramp_node, each on its own met4 column
stack 11.8 1.3
jog 13.85 1.3
wire m3 11.8 1.3 13.85 1.3
wire m4 13.85 1.3 13.85 5.27
jog 13.85 5.27
stack 16.75 5.27
wire m3 13.85 5.27 16.75 5.27

stack 11.8 7.9
jog 14.7 7.9
wire m3 11.8 7.9 14.7 7.9
wire m4 14.7 7.9 14.7 6.39
jog 14.7 6.39
stack 16.75 6.39
wire m3 14.7 6.39 16.75 6.39

stack 11.8 11.1
jog 16.75 11.1
wire m3 11.8 11.1 16.75 11.1
wire m4 16.75 11.1 16.75 4.15
stack 16.75 4.15 m4

# TRIP, trip_inverter to trigger_control
stack 15.55 3.9 m4
wire m4 15.55 3.9 15.55 7.51
jog 15.55 7.51
stack 16.75 7.51
wire m3 15.55 7.51 16.75 7.51

# LATCHED, trigger_control to pulse_shaper
stack 35.94 5.83
stack 37.14 5.6
wire m3 35.94 5.83 37.14 5.83
wire m3 37.14 5.6 37.14 5.83

# IOUT straight up to the mirror
stack 9.5 12.6 m4
stack 9.5 [expr {$mirror_y + 1.2}] m4
wire m4 9.5 12.6 9.5 [expr {$mirror_y + 1.2}]

# TRIG and OUT down to the bottom edge
stack 29.51 4.15 m4
wire m4 29.51 0.2 29.51 4.15
stack 41.84 5.2 m4
wire m4 41.84 0.2 41.84 5.2

# EN from the control up over the mirror to its own pad at the top edge
set pad_y [expr {$mirror_y + 47.35}]
set en_y [expr {$top_y + 1.0}]
stack 28.37 3.2 m4
wire m4 28.37 3.2 28.37 $en_y
jog 28.37 $en_y
wire m3 11.65 $en_y 28.37 $en_y
jog 11.65 $en_y
stack 11.65 $pad_y m4
wire m4 11.65 $pad_y 11.65 [expr {$height - 0.2}]

# IREF and TRIM straight up from the mirror's pads
foreach {name x} {IREF 40.0 TRIM4 23.765 TRIM3 12.765 TRIM2 14.965 TRIM1 17.165 TRIM0 19.365} {
    stack $x $pad_y m4
    wire m4 $x $pad_y $x [expr {$height - 0.2}]
    set pad_x($name) $x
}

# supplies: VSS on met1 and VDD on met2 in the free strip at the left edge
rect m1 0 0 $row_x 0.48
rect m1 0 $mirror_y $mirror_x [expr {$mirror_y + 0.48}]
rect m1 0 0 0.8 [expr {$mirror_y + 0.48}]
rect m1 1.4 13.52 $row_x 14.0
rect m1 1.4 [expr {$top_y - 0.48}] $mirror_x $top_y
rect m2 1.4 13.52 2.2 $top_y
foreach y [list 13.76 [expr {$top_y - 0.24}]] {
    foreach x {1.6 2.0} {
        square via1 $x $y 0.13
    }
}

# labels of the nets between the leaves, for probes
net RAMP m3 12.5 4.3
net TRIP m4 15.55 5.5
net DIS m4 13.85 3.0
net DIS_B m4 14.7 7.1
net PRE_B m4 16.75 9.0
net LATCHED m3 36.5 5.83
net IOUT m4 9.5 14.5

# ports in the order of the top netlist
pin TRIG m4 29.31 0 29.71 0.6
pin EN m4 11.45 [expr {$height - 0.6}] 11.85 $height
foreach name {TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF} {
    set x $pad_x($name)
    if {$name eq "IREF"} continue
    pin $name m4 [expr {$x - 0.2}] [expr {$height - 0.6}] [expr {$x + 0.2}] $height
}
set x $pad_x(IREF)
pin IREF m4 [expr {$x - 0.2}] [expr {$height - 0.6}] [expr {$x + 0.2}] $height
pin OUT m4 41.64 0 42.04 0.6
pin VDD m2 1.4 20.0 2.2 21.0 power
pin VSS m1 0 2.0 0.8 3.0 ground

box values 0um 0um [um $width] [um $height]
select top cell
save delay_generator
gds write delay_generator

# abstract for the integrator, every obstruction merged
lef write delay_generator -hide
quit -noprompt
