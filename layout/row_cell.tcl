# Set-up and drawing procedures shared by the row cells; each cell script sets cell and width first

# every row cell has the same height, so the rails join when the cells abut
set height 14.0

drc off
snap internal
cellname rename (UNNAMED) $cell
load $cell

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# generated device, placed by its origin; gate contacts on li only, so that
# drain and source metal can run past them
proc device {name type x y args} {
    global cell
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args guard 0 viagate 0
    select cell $name
    set def [lindex [lindex [lindex [what -list] 2] 0] 1]
    delete
    cellname rename $def ${cell}_$name
    box values 0 0 0 0
    getcell ${cell}_$name child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# met2 pad with its port label, numbered in the order of the .subckt line
set ports 0
proc port_label {name layer x y} {
    global ports
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make [incr ports]
}

proc pad {name x y {landing 1}} {
    if {$landing} {
        rect m1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    port_label $name metal2 $x $y
}

# rails with taps under them
proc rails {} {
    global width height
    set right [expr {$width - 0.7}]
    rect m1 0 0 $width 0.48
    rect psd 0.7 0.18 $right 0.52
    rect li 0.74 0.265 [expr {$right - 0.04}] 0.435
    rect psc 0.82 0.265 [expr {$right - 0.12}] 0.435
    rect mcon 0.82 0.265 [expr {$right - 0.12}] 0.435
    rect m1 0 13.52 $width $height
    rect nsd 0.88 13.48 [expr {$right - 0.18}] 13.82
    rect li 0.92 13.565 [expr {$right - 0.22}] 13.735
    rect nsc 1.0 13.565 [expr {$right - 0.3}] 13.735
    rect mcon 1.0 13.565 [expr {$right - 0.3}] 13.735
}

# bounding box from the origin, then the .mag files and the GDS
proc finish {} {
    global cell width height
    select top cell
    box values 0 0 ${width}um ${height}um
    writeall force
    gds write $cell
    quit -noprompt
}
