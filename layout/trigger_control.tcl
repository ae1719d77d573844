# trigger_control: a PMOS row over an NMOS row, nets on met2 tracks between them

set width 20.29
set height 14.0
set nbase 1.0
set ptop 10.3
set prow 2.0

# gate columns, left to right. A signal contact between two gates needs 0.84 um,
# because its met1 runs past the gates' via pads. A supply contact or a series
# node needs 0.5 (0.56 where the widths differ), and 1.4 separates two strips.
set pitches {0.5 0.84 0.56 0.84 0.84 0.84 0.5 0.84 0.56 0.84 0.56 0.84 0.5 1.4 0.84 0.5 0.84 1.4 0.56 0.84 1.4 0.56}
set col(1) 1.445
set index 1
foreach pitch $pitches {
    set col([expr {$index + 1}]) [expr {$col($index) + $pitch}]
    incr index
}

# met2 tracks; the left pads sit on every other one, 0.5 um apart
set track(EN) 3.2
set track(PRE_B) 4.15
set track(TRIG) 4.15
set track(set_mid) 4.15
set track(ARM_B) 4.71
set track(DIS) 5.27
set track(DIS_EARLY) 5.27
set track(ARMED) 5.27
set track(LATCHED) 5.83
set track(DIS_B) 6.39
set track(ARMED_B) 6.39
set track(ARM) 6.39
set track(LATCH_B) 6.95
set track(TRIP) 7.51

set terms {}
set gates {}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Contacts and vias go in last, over the layers they join.
set cuts {}
proc cut {layer x1 y1 x2 y2} {
    global cuts
    lappend cuts [list $layer $x1 $y1 $x2 $y2]
}

proc max {a b} {
    return [expr {$a > $b ? $a : $b}]
}

# A PMOS wider than the row grows up into the free space under the n-tap.
proc yspan {type w} {
    global nbase ptop prow
    if {$type eq "n"} {
        return [list $nbase [expr {$nbase + $w}]]
    }
    if {$w > $prow} {
        return [list [expr {$ptop - $prow}] [expr {$ptop - $prow + $w}]]
    }
    return [list [expr {$ptop - $w}] $ptop]
}

proc diff {type x1 x2 w} {
    lassign [yspan $type $w] y1 y2
    rect [expr {$type eq "n" ? "ndiff" : "pdiff"}] $x1 $y1 $x2 $y2
}

# VSS contacts run on li to the tap strip and VDD contacts on met1 to the
# rail; signal contacts get met1 and are recorded for the track wiring.
proc contact {type net x w} {
    global terms
    lassign [yspan $type $w] y1 y2
    set y1 [expr {$y1 + 0.06}]
    set y2 [expr {$y2 - 0.06}]
    set li1 [expr {$y1 - 0.08}]
    set li2 [expr {$y2 + 0.08}]
    if {$net eq "VSS"} { set li1 0.2 }
    rect li [expr {$x - 0.085}] $li1 [expr {$x + 0.085}] $li2
    cut [expr {$type eq "n" ? "ndc" : "pdc"}] [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    if {$net eq "VDD"} {
        rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.06}] [expr {$x + 0.13}] 13.6
        cut mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    } elseif {$net ne "VSS"} {
        rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.06}] [expr {$x + 0.13}] [expr {$y2 + 0.06}]
        cut mcon [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
        set edge [expr {$type eq "n" ? $y2 + 0.06 : $y1 - 0.06}]
        lappend terms [list $net $x $type $edge]
    }
}

# One diffusion strip: terminal, {column net W}, terminal, ... ; "-" is an
# uncontacted series node. Where two gates differ in width the wide part of
# the diffusion stops past the contact, so the narrow gate keeps its own W.
proc strip {type items} {
    global col gates pcspan nbase ptop prow
    set count [llength $items]
    set wmax 0
    for {set i 1} {$i < $count} {incr i 2} {
        set wmax [max $wmax [lindex $items $i 2]]
    }
    set contacts {}

    # diffusion
    for {set i 1} {$i < $count} {incr i 2} {
        lassign [lindex $items $i] column net w
        set x $col($column)
        diff $type [expr {$x - 0.075}] [expr {$x + 0.075}] $w
        if {$i == 1} {
            set net0 [lindex $items 0]
            set xc [expr {$x - ($net0 eq "VDD" || $net0 eq "VSS" ? 0.215 : 0.42)}]
            diff $type [expr {$xc - 0.145}] [expr {$x - 0.075}] $w
            lappend contacts [list $net0 $xc $w]
        }
        set term [lindex $items [expr {$i + 1}]]
        if {$i == $count - 2} {
            set xc [expr {$x + ($term eq "VDD" || $term eq "VSS" ? 0.215 : 0.42)}]
            diff $type [expr {$x + 0.075}] [expr {$xc + 0.145}] $w
            lappend contacts [list $term $xc $w]
            continue
        }
        lassign [lindex $items [expr {$i + 2}]] next - wnext
        set xnext $col($next)
        set xm [expr {($x + $xnext) / 2.0}]
        set narrow [expr {min($w, $wnext)}]
        set wide [max $w $wnext]
        diff $type [expr {$x + 0.075}] [expr {$xnext - 0.075}] $narrow
        set reach [expr {$term eq "-" ? 0.0 : 0.125}]
        # the wide diffusion runs 0.25 past its own gate (poly.7)
        if {$term eq "-"} {
            set reach [expr {max(0.0, 0.325 - ($xnext - $x) / 2.0)}]
        }
        if {$w > $wnext} {
            diff $type [expr {$x + 0.075}] [expr {$xm + $reach}] $w
        } elseif {$wnext > $w} {
            diff $type [expr {$xm - $reach}] [expr {$xnext - 0.075}] $wnext
        }
        if {$term ne "-"} {
            lappend contacts [list $term $xm $wide]
        }
    }

    # gates, each with a poly contact on the channel side
    for {set i 1} {$i < $count} {incr i 2} {
        lassign [lindex $items $i] column net w
        set x $col($column)
        if {$type eq "n"} {
            set pc1 [expr {$nbase + $wmax + 0.3}]
            rect poly [expr {$x - 0.075}] [expr {$nbase - 0.13}] [expr {$x + 0.075}] [expr {$pc1 + 0.25}]
        } else {
            set pc1 [expr {$ptop - min($wmax, $prow) - 0.3 - 0.17}]
            set top [lindex [yspan p $w] 1]
            rect poly [expr {$x - 0.075}] [expr {$pc1 - 0.08}] [expr {$x + 0.075}] [expr {$top + 0.13}]
        }
        rect poly [expr {$x - 0.135}] [expr {$pc1 - 0.08}] [expr {$x + 0.135}] [expr {$pc1 + 0.25}]
        rect li [expr {$x - 0.085}] [expr {$pc1 - 0.08}] [expr {$x + 0.085}] [expr {$pc1 + 0.25}]
        cut pc [expr {$x - 0.085}] $pc1 [expr {$x + 0.085}] [expr {$pc1 + 0.17}]
        lappend gates [list $net $column]
        lappend pcspan($column) [expr {$pc1 - 0.08}] [expr {$pc1 + 0.25}]
    }

    foreach contact $contacts {
        lassign $contact net x w
        contact $type $net $x $w
    }
}

# Every terminal of a net drops straight onto the net's track.
proc route {net args} {
    global track terms gates col vias
    set y $track($net)
    set xs $args
    foreach term $terms {
        lassign $term name x type edge
        if {$name ne $net} continue
        if {$type eq "n"} {
            rect m1 [expr {$x - 0.13}] $edge [expr {$x + 0.13}] [expr {$y + 0.16}]
        } else {
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] $edge
        }
        cut via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        lappend xs $x
    }
    foreach column [lsort -unique [lmap gate $gates {
        if {[lindex $gate 0] ne $net} continue
        lindex $gate 1
    }]] {
        set x $col($column)
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        cut mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        cut via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        lappend vias($column) [expr {$y - 0.085}] [expr {$y + 0.085}]
        lappend xs $x
    }
    set xs [lsort -real $xs]
    box values [um [expr {[lindex $xs 0] - 0.16}]] [um [expr {$y - 0.13}]] \
        [um [expr {[lindex $xs end] + 0.16}]] [um [expr {$y + 0.13}]]
    paint m2
}

proc pad {net x {half 0.3}} {
    global track pads
    set y $track($net)
    rect m2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set pads($net) [list $x $y $half]
}

drc off
load trigger_control -quiet
box values 0um 0um [um $width] [um $height]
erase
erase labels

# The W = 4 dump inverter and the W = 4 early TRIP device are split into two
# fingers, which LVS merges, so that the rows stay 2 um tall. The W = 3 LATCHED
# PMOS is one finger grown up into the free space under the n-tap.

# DIS = NOR3, PRE_B = NOR2, DIS_EARLY = NOR3 with the dump inverter, arm NAND3.
# ARM_B's PMOS sits at each NOR output, so the series nodes above it rest at VDD.
strip p {DIS {1 ARM_B 2} - {2 LATCHED 2} - {3 TRIP 1.5} VDD {4 LATCHED 2} - {5 ARM_B 2} PRE_B}
strip n {DIS {1 ARM_B 0.42} VSS {2 LATCHED 0.42} DIS {3 TRIP 1} VSS {4 LATCHED 1} PRE_B {5 ARM_B 0.5} VSS {6 TRIP 2} DIS_EARLY {7 ARM_B 0.42} VSS {8 LATCHED 0.42} DIS_EARLY {9 TRIP 2} VSS {10 DIS_EARLY 0.5} DIS_B {11 DIS_EARLY 0.5} VSS {12 ARMED 2} - {13 EN 2} - {14 TRIG 1} ARM_B}
strip p {DIS_EARLY {7 ARM_B 2} - {8 LATCHED 2} - {9 TRIP 1} VDD {10 DIS_EARLY 2} DIS_B {11 DIS_EARLY 2} VDD {12 ARMED 0.42} ARM_B {13 EN 1} VDD {14 TRIG 1} ARM_B}

# arming latch
strip p {VDD {15 ARMED_B 0.42} ARMED {16 TRIG 0.42} VDD {17 ARMED 0.42} ARMED_B {18 EN 0.42} VDD}
strip n {ARMED {15 ARMED_B 0.42} - {16 TRIG 0.42} VSS {17 ARMED 0.42} - {18 EN 0.42} ARMED_B}

# stop latch
strip p {VDD {19 LATCHED 0.84} - {20 TRIP 0.84} LATCH_B {21 ARM 0.42} VDD}
strip n {set_mid {19 LATCHED 0.42} VSS {20 TRIP 1} set_mid {21 ARM 1} LATCH_B}

# ARM and LATCHED inverters
strip p {ARM {22 ARM_B 0.84} VDD {23 LATCH_B 3} LATCHED}
strip n {ARM {22 ARM_B 0.42} VSS {23 LATCH_B 1} LATCHED}

# wiring
set left 0.55
set right [expr {$width - 0.55}]
foreach net {PRE_B DIS DIS_B TRIP} {
    route $net $left
    pad $net $left
}
route LATCHED $right
pad LATCHED $right
foreach net {ARM_B DIS_EARLY ARM LATCH_B set_mid ARMED ARMED_B} {
    route $net
}

# EN and TRIG pads where the macro lands on them, TRIG's smaller because it
# sits between two tracks
route EN 12.17
pad EN 12.17
route TRIG 13.31
pad TRIG 13.31 0.25

# gate lines on li, from the NMOS poly contact to the PMOS one or to the track
foreach column [array names pcspan] {
    set ys [concat $pcspan($column) [expr {[info exists vias($column)] ? $vias($column) : {}}]]
    set ys [lsort -real $ys]
    set x $col($column)
    rect li [expr {$x - 0.085}] [lindex $ys 0] [expr {$x + 0.085}] [lindex $ys end]
}

# taps and rails
set tapx1 0.7
set tapx2 [expr {$width - 0.7}]
rect psd $tapx1 0.2 $tapx2 0.7
rect li $tapx1 0.2 $tapx2 0.7
cut psc [expr {$tapx1 + 0.12}] 0.45 [expr {$tapx2 - 0.12}] 0.62
cut mcon [expr {$tapx1 + 0.1}] 0.25 [expr {$tapx2 - 0.1}] 0.42
rect nwell 0.7 8.1 [expr {$width - 0.7}] $height
rect nsd 0.9 13.3 [expr {$width - 0.9}] 13.8
rect li 0.9 13.3 [expr {$width - 0.9}] 13.8
cut nsc 1.02 13.38 [expr {$width - 1.02}] 13.55
cut mcon 1.0 13.58 [expr {$width - 1.0}] 13.75
rect m1 0 0 $width 0.48
rect m1 0 13.52 $width $height

foreach item $cuts {
    rect {*}$item
}

# ports in the order of the schematic
foreach net {TRIG EN TRIP PRE_B DIS DIS_B LATCHED} {
    lassign $pads($net) x y half
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    label $net c metal2
    port make
}
box values 0um 13.52um [um $width] [um $height]
label VDD c metal1
port make
port use power
box values 0um 0um [um $width] 0.48um
label VSS c metal1
port make
port use ground

select top cell
save trigger_control
gds write trigger_control
quit -noprompt
