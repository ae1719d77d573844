# mirror_trim: 95 cascoded mirror units in one common-centroid array, with bias and gating beside it

# group map, top row first: R reference, B base, 0..4 bit, D dummy
set map {
    DDDDDDDDDDDDDDDDDDDDD
    DRB4BBB3BB2BB3BBB4BRD
    DBRB4BRB43134BRB4BRBD
    DBBB4BRB42024BRB4BBBD
    DBRB4BRB43134BRB4BRBD
    DRB4BBB3BB2BB3BBB4BRD
    DDDDDDDDDDDDDDDDDDDDD
}

drc off

# start from an empty cell even when an older mirror_trim.mag sits in the folder
cellname create mirror_trim
load mirror_trim
cellname delete (UNNAMED)

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# port labels, numbered in the order of the schematic
set port_order {IREF IOUT EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS}
proc label_at {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make [expr {[lsearch $::port_order $name] + 1}]
}

# array pitch and origin
set pitch_x 1.17
set pitch_y 5.95
set array_x 1.9
set array_y 0.8
set columns [string length [lindex $map 0]]
set rows [llength $map]

# bus lines in each row, bottom up, and their trunks in the same order left to right.
# A TRIM write charges the rising lines from IREF. Keep line_bit4 between lines held at
# IREF, and VSS shields between the lower bits and VB or line_base, so that neighbours
# switching the other way draw no extra charge from IREF and kick no charge into VB.
set lines {VB shield_low line_bit3 line_bit2 line_bit1 line_bit0 shield_high line_base line_bit4 IREF}
set trunks $lines
set group_line {R IREF B line_base 4 line_bit4 3 line_bit3 2 line_bit2 1 line_bit1 0 line_bit0}
set array_right [expr {$array_x + $columns * $pitch_x}]
set trunk_x0 [expr {$array_right + 0.8}]
proc line_y {index} { return [expr {0.44 + 0.44 * $index}] }
proc trunk_x {net} { return [expr {$::trunk_x0 + 0.40 * [lsearch $::trunks $net]}] }

# unit heights: mirror gate top, cascode gate bottom, unit top
set gate_top 4.69
set cascode_y 5.09
set unit_top 5.68
proc cascode_level {y offset} { return [expr {$y + $::cascode_y + $offset}] }

# unit devices: mirror below, cascode above, all in one diffusion strip
# The cascode gate widens to 0.08 past its contact above and below (licon.8a), so its
# right end needs only 0.05 and the unit fits the 1.17 um pitch.
proc unit {x y} {
    rect ndiff [expr {$x + 0.15}] $y [expr {$x + 0.57}] [expr {$y + $::unit_top}]
    rect ndc [expr {$x + 0.275}] [expr {$y + 0.06}] [expr {$x + 0.445}] [expr {$y + 0.23}]
    rect mcon [expr {$x + 0.275}] [expr {$y + 0.06}] [expr {$x + 0.445}] [expr {$y + 0.23}]
    rect poly [expr {$x + 0.02}] [cascode_level $y 0] [expr {$x + 0.98}] [cascode_level $y 0.30]
    rect poly [expr {$x + 0.71}] [cascode_level $y -0.015] [expr {$x + 0.98}] [cascode_level $y 0.315]
    rect pc [expr {$x + 0.76}] [cascode_level $y 0.065] [expr {$x + 0.93}] [cascode_level $y 0.235]
    rect ndc [expr {$x + 0.275}] [cascode_level $y 0.355] [expr {$x + 0.445}] [cascode_level $y 0.525]
}

# every terminal of a dummy on the VSS strip
proc dummy_ties {x y} {
    set middle [expr {$y + ($::gate_top + $::cascode_y) / 2}]
    rect li [expr {$x + 0.76}] [expr {$y + 0.06}] [expr {$x + 0.93}] [cascode_level $y 0.605]
    rect ndc [expr {$x + 0.275}] [expr {$middle - 0.085}] [expr {$x + 0.445}] [expr {$middle + 0.085}]
    rect li [expr {$x + 0.195}] [expr {$middle - 0.085}] [expr {$x + 0.93}] [expr {$middle + 0.085}]
    rect li [expr {$x + 0.195}] [cascode_level $y 0.355] [expr {$x + 0.93}] [cascode_level $y 0.525]
}

# mirror gate contact in the gap right of a unit, under the VB line
proc band_contact {x y} {
    rect pc [expr {$x + 0.915}] [expr {$y + 0.485}] [expr {$x + 1.085}] [expr {$y + 0.655}]
    rect li [expr {$x + 0.915}] [expr {$y + 0.40}] [expr {$x + 1.085}] [expr {$y + 0.74}]
}

proc iout_drain {x y} {
    rect li [expr {$x + 0.275}] [cascode_level $y 0.27] [expr {$x + 0.445}] [cascode_level $y 0.61]
    rect mcon [expr {$x + 0.275}] [cascode_level $y 0.355] [expr {$x + 0.445}] [cascode_level $y 0.525]
    rect m1 [expr {$x + 0.23}] [cascode_level $y 0.28] [expr {$x + 0.49}] [cascode_level $y 0.60]
    rect via1 [expr {$x + 0.23}] [cascode_level $y 0.31] [expr {$x + 0.49}] [cascode_level $y 0.57]
}

# array
for {set index 0} {$index < $rows} {incr index} {
    set r [expr {$rows - 1 - $index}]
    set text [lindex $map $index]
    set y [expr {$array_y + $r * $pitch_y}]
    set active [expr {![string match *D* [string range $text 1 end-1]]}]

    # VSS strip over the mirror sources
    rect li 1.02 [expr {$y + 0.06}] [expr {$array_right + 0.51}] [expr {$y + 0.23}]
    rect m1 0.95 [expr {$y + 0.03}] [expr {$array_right - 0.6}] [expr {$y + 0.26}]

    # mirror gates: one band per row, split from the dummies at the ends
    set band_top [expr {$y + $gate_top}]
    set band_bottom [expr {$y + 0.29}]
    if {$active} {
        rect poly [expr {$array_x - 0.26}] $band_bottom [expr {$array_x + 0.78}] $band_top
        rect pc [expr {$array_x - 0.21}] [expr {$y + 0.485}] [expr {$array_x - 0.04}] [expr {$y + 0.655}]
        rect li [expr {$array_x - 0.21}] [expr {$y + 0.06}] [expr {$array_x - 0.04}] [expr {$y + 0.74}]
        rect poly [expr {$array_x + $pitch_x + 0.02}] $band_bottom \
            [expr {$array_x + ($columns - 2) * $pitch_x + 0.78}] $band_top
        rect poly [expr {$array_x + ($columns - 1) * $pitch_x + 0.02}] $band_bottom \
            [expr {$array_x + ($columns - 1) * $pitch_x + 1.135}] $band_top
    } else {
        rect poly [expr {$array_x + 0.02}] $band_bottom [expr {$array_x + ($columns - 1) * $pitch_x + 1.135}] $band_top
    }

    set last_iout -1
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$array_x + $c * $pitch_x}]
        set group [string index $text $c]
        set next [string index $text [expr {$c + 1}]]
        unit $x $y
        if {$group eq "D"} {
            dummy_ties $x $y
            if {!$active || $c == $columns - 1} {
                band_contact $x $y
                rect li [expr {$x + 0.76}] [expr {$y + 0.40}] [expr {$x + 1.085}] [expr {$y + 0.74}]
            }
            continue
        }

        # cascode gate down to its line, one contact
        set line [lsearch $lines [dict get $group_line $group]]
        set line_bottom [expr {$y + [line_y $line]}]
        rect li [expr {$x + 0.76}] [expr {$line_bottom + 0.045}] [expr {$x + 0.93}] [cascode_level $y 0.315]
        rect mcon [expr {$x + 0.76}] [expr {$line_bottom + 0.045}] [expr {$x + 0.93}] [expr {$line_bottom + 0.215}]
        rect m1 [expr {$x + 0.70}] [expr {$line_bottom + 0.015}] [expr {$x + 0.99}] [expr {$line_bottom + 0.245}]

        # drain to VB on the lowest line, or up to the IOUT row line
        if {$group eq "R"} {
            rect li [expr {$x + 0.275}] [expr {$y + 0.485}] [expr {$x + 0.445}] [cascode_level $y 0.605]
            rect mcon [expr {$x + 0.275}] [expr {$y + 0.485}] [expr {$x + 0.445}] [expr {$y + 0.655}]
            rect m1 [expr {$x + 0.215}] [expr {$y + 0.455}] [expr {$x + 0.505}] [expr {$y + 0.685}]
        } else {
            iout_drain $x $y
            set last_iout $c
        }
        if {$next ne "D"} {
            band_contact $x $y
            rect mcon [expr {$x + 0.915}] [expr {$y + 0.485}] [expr {$x + 1.085}] [expr {$y + 0.655}]
            rect m1 [expr {$x + 0.855}] [expr {$y + 0.455}] [expr {$x + 1.145}] [expr {$y + 0.685}]
        }
    }
    if {!$active} continue

    # bus lines out to their trunks, thin between the contacts to keep their coupling low
    for {set line 0} {$line < [llength $lines]} {incr line} {
        set bottom [expr {$y + [line_y $line]}]
        set x [trunk_x [lindex $lines $line]]
        set left [expr {[string match shield* [lindex $lines $line]] ? 0.95 : $array_x + $pitch_x + 0.2}]
        rect m1 $left [expr {$bottom + 0.06}] [expr {$x + 0.29}] [expr {$bottom + 0.20}]
        rect m1 [expr {$x - 0.03}] $bottom [expr {$x + 0.29}] [expr {$bottom + 0.26}]
        rect via1 $x $bottom [expr {$x + 0.26}] [expr {$bottom + 0.26}]
    }

    # IOUT row line on met2, out to the trunk at the left edge
    set right [expr {$array_x + $last_iout * $pitch_x + 0.52}]
    rect m2 0.25 [cascode_level $y 0.31] $right [cascode_level $y 0.57]
}

# substrate taps at both sides of the array
set array_top [expr {$array_y + ($rows - 1) * $pitch_y + $unit_top}]
proc tap_column {left bottom top} {
    set right [expr {$left + 0.31}]
    rect psd $left $bottom $right $top
    rect psc [expr {$left + 0.07}] [expr {$bottom + 0.12}] [expr {$right - 0.07}] [expr {$top - 0.12}]
    rect li $left [expr {$bottom + 0.04}] $right [expr {$top - 0.04}]
}
tap_column 1.02 $array_y $array_top
tap_column [expr {$array_right + 0.2}] $array_y $array_top

# gating logic band above the array, bottom up: IREF well, line switches, VSS tap, NAND2s, VDD well
set band_y [expr {$array_top + 0.37}]
set height [expr {$band_y + 5.25}]
set slice_x0 4.0
set slice_pitch 2.2
set slices {3 2 1 0 base 4}
set slice_right [expr {$slice_x0 + [llength $slices] * $slice_pitch - 0.65}]
proc by {offset} { return [expr {$::band_y + $offset}] }

# line switch: VSS nfet above, IREF pfet below, gate pad on the left at x
proc line_switch {x} {
    set gate [expr {$x + 0.265}]
    foreach {diff bottom top} {pdiff 0.76 1.18 ndiff 1.78 2.20} {
        rect $diff $x [by $bottom] [expr {$x + 0.68}] [by $top]
    }
    rect pdc [expr {$x + 0.04}] [by 0.885] [expr {$x + 0.21}] [by 1.055]
    rect pdc [expr {$x + 0.47}] [by 0.885] [expr {$x + 0.64}] [by 1.055]
    rect ndc [expr {$x + 0.04}] [by 1.905] [expr {$x + 0.21}] [by 2.075]
    rect ndc [expr {$x + 0.47}] [by 1.905] [expr {$x + 0.64}] [by 2.075]
    rect poly $gate [by 0.63] [expr {$gate + 0.15}] [by 2.33]
    rect poly [expr {$x - 0.08}] [by 1.37] [expr {$gate + 0.15}] [by 1.64]
    rect pc $x [by 1.42] [expr {$x + 0.17}] [by 1.59]
    rect li [expr {$x - 0.08}] [by 1.42] [expr {$x + 0.25}] [by 1.59]
    rect mcon $x [by 1.42] [expr {$x + 0.17}] [by 1.59]

    # sources to the IREF and VSS strips, drains joined into the line
    rect li [expr {$x + 0.04}] [by 0.26] [expr {$x + 0.21}] [by 1.135]
    rect li [expr {$x + 0.04}] [by 1.825] [expr {$x + 0.21}] [by 2.70]
    rect li [expr {$x + 0.47}] [by 0.805] [expr {$x + 0.64}] [by 2.155]
    rect mcon [expr {$x + 0.47}] [by 1.42] [expr {$x + 0.64}] [by 1.59]
    rect m1 [expr {$x + 0.395}] [by 1.35] [expr {$x + 0.715}] [by 1.66]
    rect via1 [expr {$x + 0.425}] [by 1.375] [expr {$x + 0.685}] [by 1.635]
    rect m2 [expr {$x + 0.425}] [by 1.345] [expr {$x + 0.685}] [by 1.665]
    return [expr {$x + 0.425}]
}

# pfet and nfet diffusion of a gate pair or a single gate, with their contacts
proc logic_pair {x left} {
    foreach {diff contact bottom top} {pdiff pdc 4.05 4.47 ndiff ndc 3.03 3.45} {
        rect $diff [expr {$x + $left}] [by $bottom] [expr {$x + 1.115}] [by $top]
        set low [expr {$bottom + 0.125}]
        set high [expr {$top - 0.125}]
        foreach c {0.04 0.475 0.905} {
            if {$c < $left} continue
            if {$diff eq "ndiff" && $c == 0.475 && $left == 0} continue
            rect $contact [expr {$x + $c}] [by $low] [expr {$x + $c + 0.17}] [by $high]
        }
    }
}

# EN gate: pad on the right, up to the EN line over the pfets
proc enable_gate {x} {
    rect poly [expr {$x + 0.70}] [by 2.90] [expr {$x + 0.85}] [by 4.60]
    rect poly [expr {$x + 0.70}] [by 3.59] [expr {$x + 1.55}] [by 3.86]
    rect pc [expr {$x + 1.30}] [by 3.64] [expr {$x + 1.47}] [by 3.81]
    rect li [expr {$x + 1.30}] [by 3.56] [expr {$x + 1.47}] [by 4.425]
    rect mcon [expr {$x + 1.30}] [by 4.175] [expr {$x + 1.47}] [by 4.345]
}

# supply contacts: pfet sources up to the VDD tap, nfet source down to the VSS tap
proc logic_supplies {x left} {
    foreach c {0.04 0.905} {
        if {$c < $left} continue
        rect li [expr {$x + $c}] [by 4.095] [expr {$x + $c + 0.17}] [by 4.97]
    }
    rect li [expr {$x + 0.905}] [by 2.53] [expr {$x + 1.075}] [by 3.405]
    rect mcon [expr {$x + 1.0}] [by 2.53] [expr {$x + 1.17}] [by 2.70]
    rect m1 [expr {$x + 0.925}] [by 2.47] [expr {$x + 1.245}] [by 2.76]
    rect via1 [expr {$x + 0.955}] [by 2.485] [expr {$x + 1.215}] [by 2.745]
}

# drive net: pfet drain down to the nfet drain, then on met1 to the switch gate at gate_x
proc drive_net {x nfet_c gate_x} {
    rect li [expr {$x + 0.475}] [by 3.075] [expr {$x + 0.645}] [by 4.425]
    if {$nfet_c < 0.475} {
        rect li [expr {$x + $nfet_c - 0.08}] [by 3.155] [expr {$x + 0.645}] [by 3.325]
    }
    rect mcon [expr {$x + $nfet_c}] [by 3.155] [expr {$x + $nfet_c + 0.17}] [by 3.325]
    rect m1 [expr {$gate_x - 0.035}] [by 1.36] [expr {$gate_x + 0.205}] [by 3.385]
}

set line_drops {}
for {set index 0} {$index < [llength $slices]} {incr index} {
    set bit [lindex $slices $index]
    set x [expr {$slice_x0 + $index * $slice_pitch}]
    if {$bit eq "base"} {
        # EN inverter
        logic_pair $x 0.43
        enable_gate $x
        logic_supplies $x 0.43
        drive_net $x 0.475 [expr {$x + 0.475}]
        lappend line_drops line_base [line_switch [expr {$x + 0.475}]]
        continue
    }

    # NAND2 of TRIMk and EN: TRIM gate left with its pad out to the left
    logic_pair $x 0
    rect poly [expr {$x + 0.27}] [by 2.90] [expr {$x + 0.42}] [by 4.60]
    rect poly [expr {$x - 0.40}] [by 3.59] [expr {$x + 0.42}] [by 3.86]
    rect pc [expr {$x - 0.32}] [by 3.64] [expr {$x - 0.15}] [by 3.81]
    rect li [expr {$x - 0.41}] [by 3.64] [expr {$x - 0.07}] [by 3.81]
    rect mcon [expr {$x - 0.32}] [by 3.64] [expr {$x - 0.15}] [by 3.81]
    rect m1 [expr {$x - 0.395}] [by 3.58] [expr {$x - 0.075}] [by 3.87]
    rect via1 [expr {$x - 0.365}] [by 3.595] [expr {$x - 0.105}] [by 3.855]
    rect m2 [expr {$x - 0.365}] [by 3.565] [expr {$x - 0.105}] [by 4.45]
    rect m2 [expr {$x - 0.585}] [by 4.45] [expr {$x + 0.115}] [by 5.15]
    label_at TRIM$bit m2 [expr {$x - 0.585}] [by 4.45] [expr {$x + 0.115}] [by 5.15]
    enable_gate $x
    logic_supplies $x 0
    drive_net $x 0.04 [expr {$x + 0.045}]
    lappend line_drops line_bit$bit [line_switch [expr {$x + 0.045}]]
}

# wells and their taps
set well_left [expr {$slice_x0 - 0.7}]
set well_right [expr {$slice_right + 0.7}]
rect nwell $well_left [by 0] $well_right [by 1.36]
rect nwell $well_left [by 3.79] $well_right $height
foreach {bottom top} {0.20 0.49 4.74 5.03} {
    rect nsd [expr {$well_left + 0.3}] [by $bottom] [expr {$well_right - 0.3}] [by $top]
    rect nsc [expr {$well_left + 0.45}] [by [expr {$bottom + 0.06}]] [expr {$well_right - 0.45}] [by [expr {$top - 0.06}]]
    rect li [expr {$well_left + 0.3}] [by [expr {$bottom + 0.06}]] [expr {$well_right - 0.3}] [by [expr {$top - 0.06}]]
    rect mcon [expr {$well_left + 0.45}] [by [expr {$bottom + 0.06}]] [expr {$well_right - 0.45}] [by [expr {$top - 0.06}]]
}
rect psd 1.02 [by 2.47] [expr {$well_right - 0.3}] [by 2.76]
rect psc 1.14 [by 2.53] [expr {$well_right - 0.42}] [by 2.70]
rect li 1.02 [by 2.53] [expr {$well_right - 0.3}] [by 2.70]
rect mcon 1.09 [by 2.53] 1.26 [by 2.70]
rect via1 1.045 [by 2.485] 1.305 [by 2.745]
rect m2 0.95 [by 2.455] [expr {$well_right - 0.3}] [by 2.775]

# EN pad and line
set en_x 2.3
rect m1 [expr {$en_x + 0.19}] [by 4.13] [expr {$slice_right + 0.2}] [by 4.39]
rect via1 [expr {$en_x + 0.22}] [by 4.13] [expr {$en_x + 0.48}] [by 4.39]
rect m2 [expr {$en_x + 0.22}] [by 4.10] [expr {$en_x + 0.48}] [by 4.45]
rect m2 $en_x [by 4.45] [expr {$en_x + 0.7}] [by 5.15]
label_at EN m2 $en_x [by 4.45] [expr {$en_x + 0.7}] [by 5.15]

# line drops, jogs over the top dummy row and trunks; higher jogs for trunks further right
set jog_y [expr {$array_y + ($rows - 1) * $pitch_y + 0.5}]
set top_row [expr {$array_y + ($rows - 2) * $pitch_y}]
proc trunk_bottom {net} {
    return [expr {$::array_y + $::pitch_y + [line_y [lsearch $::lines $net]] - 0.03}]
}
set level 0
foreach net [lrange $trunks 2 end-1] {
    set y [expr {$jog_y + 0.40 * $level}]
    incr level
    set x [trunk_x $net]
    rect m2 $x [trunk_bottom $net] [expr {$x + 0.26}] [expr {$y + 0.26}]
    if {$net eq "shield_high"} {
        # shield jog between the line_bit0 and line_base jogs, back to the line_bit0 drop
        rect m2 [expr {[dict get $line_drops line_bit0] + 0.40}] $y [expr {$x + 0.26}] [expr {$y + 0.26}]
        continue
    }
    set drop [dict get $line_drops $net]
    rect m2 $drop $y [expr {$drop + 0.26}] [by 1.665]
    rect m2 $drop $y [expr {$x + 0.26}] [expr {$y + 0.26}]
}
rect m2 [trunk_x VB] 0.93 [expr {[trunk_x VB] + 0.26}] [expr {$top_row + [line_y 0] + 0.29}]
set x [trunk_x shield_low]
rect m2 $x [trunk_bottom shield_low] [expr {$x + 0.26}] [expr {$top_row + [line_y 1] + 0.29}]

# IREF: strip over the well tap, trunk up to its pad
set iref_x [trunk_x IREF]
set resistor_x [expr {$iref_x + 0.69}]
set cap_x [expr {$resistor_x + 1.55}]
set width [expr {$cap_x + 8.4}]
rect m1 [expr {$well_left + 0.3}] [by 0.20] [expr {$width - 0.7}] [by 0.49]
rect via1 $iref_x [by 0.215] [expr {$iref_x + 0.26}] [by 0.475]
rect m2 $iref_x [trunk_bottom IREF] [expr {$iref_x + 0.26}] [by 4.45]
rect m2 [expr {$iref_x - 0.22}] [by 4.45] [expr {$iref_x + 0.48}] [by 5.15]
label_at IREF m2 [expr {$iref_x - 0.22}] [by 4.45] [expr {$iref_x + 0.48}] [by 5.15]

# IOUT trunk down to its pad at the lower left
set iout_top [cascode_level $top_row 0.57]
rect m2 0.25 0.8 0.55 $iout_top
rect m2 0.1 0.8 0.9 1.6
label_at IOUT m2 0.1 0.8 0.9 1.6

# VSS trunk at the left edge, from the rail up to the logic tap
rect mcon 1.09 [expr {$array_y + 0.4}] 1.26 [expr {$array_top - 0.4}]
rect m1 0.95 0 1.40 [by 2.80]

# bias resistor, IREF at the top end and VB at the bottom
set resistor [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 l 35 guard 0]
load mirror_trim
box [format %.3fum $resistor_x] 0.8um [format %.3fum $resistor_x] 0.8um
getcell $resistor
rect m1 [expr {$resistor_x + 0.05}] 39.0 [expr {$resistor_x + 0.30}] [by 0.49]
rect m1 [expr {$resistor_x + 0.015}] 0.92 [expr {$resistor_x + 0.335}] 1.24
rect via1 [expr {$resistor_x + 0.045}] 0.95 [expr {$resistor_x + 0.305}] 1.21

# decoupling MOSCAPs on VB, gate over VSS diffusion
set cap_right [expr {$cap_x + 7.58}]
set bottom 1.36
foreach {net count w} {VB 3 6} {
    set first $bottom
    for {set index 0} {$index < $count} {incr index} {
        set top [expr {$bottom + $w}]
        rect ndiff $cap_x $bottom $cap_right $top
        rect ndc [expr {$cap_x + 0.06}] [expr {$bottom + 0.06}] [expr {$cap_x + 0.23}] [expr {$top - 0.06}]
        rect ndc [expr {$cap_right - 0.23}] [expr {$bottom + 0.06}] [expr {$cap_right - 0.06}] [expr {$top - 0.06}]
        set last $top
        set bottom [expr {$top + 0.27}]
    }
    if {$net eq "VB"} {
        rect poly [expr {$cap_x + 0.29}] [expr {$first - 0.41}] [expr {$cap_x + 7.29}] [expr {$last + 0.13}]
        set contact [expr {$first - 0.36}]
        set bottom [expr {$last + 0.47}]
    } else {
        rect poly [expr {$cap_x + 0.29}] [expr {$first - 0.13}] [expr {$cap_x + 7.29}] [expr {$last + 0.41}]
        set contact [expr {$last + 0.19}]
    }
    rect pc [expr {$cap_x + 0.6}] $contact [expr {$cap_x + 6.98}] [expr {$contact + 0.17}]
    rect li [expr {$cap_x + 0.52}] $contact [expr {$cap_x + 7.06}] [expr {$contact + 0.17}]
    set offsets [expr {$net eq "VB" ? {0.8 3.7 6.6} : {3.7}}]
    foreach offset $offsets {
        rect mcon [expr {$cap_x + $offset}] $contact [expr {$cap_x + $offset + 0.17}] [expr {$contact + 0.17}]
    }
}
set cap_top [expr {$last + 0.41}]
rect m1 [expr {$cap_x + 0.5}] 0.93 [expr {$cap_x + 7.08}] 1.23
rect via1 [expr {$cap_x + 0.9}] 0.95 [expr {$cap_x + 1.16}] 1.21
rect m2 [trunk_x VB] 0.93 [expr {$cap_x + 1.22}] 1.23
foreach left [list [expr {$cap_x - 0.58}] [expr {$cap_right + 0.27}]] {
    tap_column $left 0.55 [expr {$cap_top + 0.1}]
    rect mcon [expr {$left + 0.07}] 0.63 [expr {$left + 0.24}] 0.80
    rect m1 $left 0 [expr {$left + 0.31}] 0.86
}
rect li [expr {$cap_x - 0.58}] 0.59 [expr {$cap_x + 0.23}] [expr {$cap_top + 0.06}]
rect li [expr {$cap_right - 0.23}] 0.59 [expr {$cap_right + 0.58}] [expr {$cap_top + 0.06}]

# rails
rect m1 0 0 $width 0.48
rect m1 0 [expr {$height - 0.48}] $width $height
label_at VSS m1 0 0 $width 0.48
label_at VDD m1 0 [expr {$height - 0.48}] $width $height

select top cell
puts "mirror_trim bbox (um): [box values]"
writeall force
gds write mirror_trim
quit -noprompt
