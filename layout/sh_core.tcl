# sh_core layout

set cell_width 5.39
set cell_height 0.935
set words 16
set bits 16
set replica_gap 0.6
set replica_driven 4

# Snap to the 5 nm grid, because centred rows of cuts can land between grid points
proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc um {value} {
    return [format %.3fum [snap $value]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# paint a shape and its mirror about the bit cell's vertical axis
proc pair {layer x1 y1 x2 y2} {
    global cell_width
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$cell_width - $x2}] $y1 [expr {$cell_width - $x1}] $y2
}

# fill a box with cuts of one size at one pitch, centred; return their outline
proc cuts {layer size pitch x1 y1 x2 y2} {
    set columns [expr {int(($x2 - $x1 - $size) / $pitch + 1e-6) + 1}]
    set rows [expr {int(($y2 - $y1 - $size) / $pitch + 1e-6) + 1}]
    set left [snap [expr {($x1 + $x2 - ($columns - 1) * $pitch - $size) / 2}]]
    set bottom [snap [expr {($y1 + $y2 - ($rows - 1) * $pitch - $size) / 2}]]
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set x [expr {$left + $i * $pitch}]
            set y [expr {$bottom + $j * $pitch}]
            rect $layer $x $y [expr {$x + $size}] [expr {$y + $size}]
        }
    }
    return [list $left $bottom [expr {$left + ($columns - 1) * $pitch + $size}] [expr {$bottom + ($rows - 1) * $pitch + $size}]]
}

# fill rows of licon, mcon, via1 and via2 cuts
proc licon_row {layer x1 y1 x2 y2} {
    return [cuts $layer 0.17 0.34 $x1 $y1 $x2 $y2]
}

proc mcon_row {x1 y1 x2 y2} {
    cuts mcon 0.17 0.36 $x1 $y1 $x2 $y2
}

proc via1_row {x1 y1 x2 y2} {
    cuts via1 0.26 0.32 $x1 $y1 $x2 $y2
}

proc via2_row {x1 y1 x2 y2} {
    cuts via2 0.28 0.4 $x1 $y1 $x2 $y2
}

# place an instance with its origin at x y
proc place {cell orientation x y} {
    getcell $cell $orientation child 0 0 parent [um $x] [um $y]
}

# draw a multi-finger diffusion with a contacted strip beside every gate
proc fingers {x0 y0 width length count diff contact} {
    set pitch [expr {$length + 0.29}]
    set x1 [expr {$x0 + $count * $pitch + 0.29}]
    rect $diff $x0 $y0 $x1 [expr {$y0 + $width}]
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        lassign [licon_row $contact [expr {$x + 0.06}] [expr {$y0 + 0.06}] [expr {$x + 0.23}] [expr {$y0 + $width - 0.06}]] a b c d
        rect li $a [expr {$b - 0.08}] $c [expr {$d + 0.08}]
    }
    return $x1
}

# draw the gate fingers from the bottom end cap to the top
proc gates {x0 y0 length count bottom top} {
    set pitch [expr {$length + 0.29}]
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$x0 + 0.29 + $k * $pitch}]
        rect poly $x $bottom [expr {$x + $length}] $top
    }
}

# find the centre of strip k
proc strip {x0 length k} {
    return [expr {$x0 + $k * ($length + 0.29) + 0.145}]
}

# draw the bit cell
puts "sh_core: drawing the bit cell"
load sh_bitcell
set w $cell_width
set h $cell_height

# draw the well and diffusion
rect nwell 1.455 -0.325 [expr {$w - 1.455}] [expr {$h + 0.325}]
pair ndiff 0.275 -0.145 0.695 0.37
pair ndiff 0.275 0.37 1.115 [expr {$h + 0.145}]
pair pdiff 1.635 -0.145 2.055 0.555

# draw pass gates, pull-downs with their links, and pull-ups
pair poly -0.165 0.14 0.825 0.29
pair poly -0.165 0.105 0.165 0.375
pair poly 0.145 0.645 1.395 0.795
pair poly 1.245 0.14 1.395 0.795
pair poly [expr {$w - 2.185}] 0.14 [expr {$w - 1.245}] 0.29

# Cross the gates over the axis on different rows, so the two halves keep mirrored devices
rect poly 1.245 0.14 2.995 0.29
rect poly 2.725 0.105 2.995 0.435
rect poly 2.24 0.645 [expr {$w - 1.245}] 0.795
rect poly 2.24 0.5 2.51 0.83

# cut the contacts
pair ndc 0.4 -0.085 0.57 0.085
pair ndc 0.485 0.345 0.655 0.515
pair ndc 0.61 [expr {$h - 0.085}] 0.78 [expr {$h + 0.085}]
pair pdc 1.76 -0.085 1.93 0.085
pair pdc 1.76 0.345 1.93 0.515
pair pc -0.085 0.155 0.085 0.325
rect pc 2.775 0.185 2.945 0.355
rect pc 2.29 0.58 2.46 0.75

# join storage nodes and gates in li
pair li -0.165 0.155 0.165 0.53
pair li 0.4 -0.165 0.57 0.165
pair li 1.76 -0.165 1.93 0.165
pair li 0.61 [expr {$h - 0.165}] 0.78 [expr {$h + 0.165}]
rect li 0.405 0.345 2.46 0.515
rect li 2.29 0.5 2.46 0.83
rect li 2.775 0.345 [expr {$w - 0.405}] 0.515
rect li 2.775 0.105 2.945 0.515

# run the word line and VVSS rail in met1, with bit line and VVDD landings
pair mcon -0.085 0.36 0.085 0.53
pair mcon 0.4 -0.085 0.57 0.085
pair mcon 1.76 -0.085 1.93 0.085
pair mcon 0.61 [expr {$h - 0.085}] 0.78 [expr {$h + 0.085}]
rect m1 -0.16 0.33 [expr {$w + 0.16}] 0.56
rect m1 -0.16 [expr {$h - 0.13}] [expr {$w + 0.16}] [expr {$h + 0.13}]
pair m1 0.355 -0.16 0.615 0.16
rect m1 1.70 -0.13 [expr {$w - 1.70}] 0.13

# run bit lines, the VVDD strap on the axis and VVSS straps on the edges in met2
pair via1 0.355 -0.13 0.615 0.13
rect via1 [expr {$w / 2 - 0.13}] -0.13 [expr {$w / 2 + 0.13}] 0.13
pair via1 -0.13 [expr {$h - 0.13}] 0.13 [expr {$h + 0.13}]
pair m2 0.355 -0.16 0.615 [expr {$h + 0.16}]
rect m2 [expr {$w / 2 - 0.13}] -0.16 [expr {$w / 2 + 0.13}] [expr {$h + 0.16}]
pair m2 -0.13 -0.16 0.13 [expr {$h + 0.16}]

# tie QB to VVDD over the right pull-up for the replica cell
load sh_replica_cell
place sh_bitcell 0 0 0
rect li [expr {$w - 1.93}] 0.165 [expr {$w - 1.76}] 0.345

# draw the tap row cell: an n-well tap on VDD, a substrate tap on VSS
load sh_tap
rect nwell 1.455 -0.885 [expr {$w - 1.455}] 0
rect nsd 1.635 -0.705 [expr {$w - 1.635}] -0.415
licon_row nsc 1.755 -0.645 [expr {$w - 1.755}] -0.475
rect li 1.675 -0.645 [expr {$w - 1.675}] -0.475
mcon_row 1.755 -0.645 [expr {$w - 1.755}] -0.475
rect m1 -0.16 -0.705 [expr {$w + 0.16}] -0.415
rect psd -0.135 -1.305 [expr {$w + 0.135}] -1.015
licon_row psc 0.2 -1.245 [expr {$w - 0.2}] -1.075
rect li -0.08 -1.245 [expr {$w + 0.08}] -1.075
mcon_row 0.2 -1.245 [expr {$w - 0.2}] -1.075
rect m1 -0.16 -1.305 [expr {$w + 0.16}] -1.015

# assemble the core
puts "sh_core: placing the array"
load sh_core
set array_width [expr {$bits * $w}]
set array_height [expr {$words * $h}]
set replica_x [expr {$array_width + $replica_gap}]
set right [expr {$replica_x + $w}]
set bottom -1.6

# place the array, mirroring neighbours so that they share contacts, wells and straps
proc column_x {column} {
    global w
    if {$column % 2} {
        return [list h [expr {($column + 1) * $w}]]
    }
    return [list 0 [expr {$column * $w}]]
}

for {set row 0} {$row < $words} {incr row} {
    for {set bit 0} {$bit < $bits} {incr bit} {
        lassign [column_x $bit] orientation x
        set y [expr {$row * $h}]
        if {$row % 2} {
            set y [expr {($row + 1) * $h}]
            set orientation [dict get {0 v h 180} $orientation]
        }
        place sh_bitcell $orientation $x $y
    }
}

# place the replica column beside bit 15, apart so that its word lines stay its own
for {set row 0} {$row < $words} {incr row} {
    if {$row % 2} {
        place sh_replica_cell v $replica_x [expr {($row + 1) * $h}]
    } else {
        place sh_replica_cell 0 $replica_x [expr {$row * $h}]
    }
}

# place tap rows below and above the array
for {set bit 0} {$bit < $bits} {incr bit} {
    lassign [column_x $bit] orientation x
    place sh_tap $orientation $x 0
    place sh_tap [dict get {0 v h 180} $orientation] $x $array_height
}
place sh_tap 0 $replica_x 0
place sh_tap v $replica_x $array_height
foreach y {-0.705 -1.305} {
    rect m1 [expr {$array_width - 0.16}] $y [expr {$replica_x + 0.16}] [expr {$y + 0.29}]
    rect m1 [expr {$array_width - 0.16}] [expr {$array_height - $y - 0.29}] [expr {$replica_x + 0.16}] [expr {$array_height - $y}]
}

# bring word lines out on the left and bit lines out at the bottom
proc word_y {row} {
    global h
    if {$row % 2} {
        return [expr {($row + 1) * $h - 0.445}]
    }
    return [expr {$row * $h + 0.445}]
}

for {set row 0} {$row < $words} {incr row} {
    set y [word_y $row]
    rect m1 -0.6 [expr {$y - 0.115}] -0.16 [expr {$y + 0.115}]
    label WL$row w m1
}

proc bit_lines {column} {
    global w
    set left [expr {$column * $w}]
    set near [list [expr {$left + 0.355}] [expr {$left + 0.615}]]
    set far [list [expr {$left + $w - 0.615}] [expr {$left + $w - 0.355}]]
    if {$column % 2} {
        return [list $far $near]
    }
    return [list $near $far]
}

for {set bit 0} {$bit < $bits} {incr bit} {
    foreach name {BL BLB} span [bit_lines $bit] {
        lassign $span x1 x2
        rect m2 $x1 $bottom $x2 -0.16
        box values [um $x1] [um $bottom] [um $x2] [um [expr {$bottom + 0.26}]]
        label $name$bit s m2
    }
}

# bring RBL out and tie the replica BLB side to VDD
rect m2 [expr {$replica_x + 0.355}] $bottom [expr {$replica_x + 0.615}] -0.16
box values [um [expr {$replica_x + 0.355}]] [um $bottom] [um [expr {$replica_x + 0.615}]] [um [expr {$bottom + 0.26}]]
label RBL s m2
rect m2 [expr {$right - 0.615}] -0.72 [expr {$right - 0.355}] -0.16
rect via1 [expr {$right - 0.615}] -0.69 [expr {$right - 0.355}] -0.43

# tie the first four replica word lines to RWL and hold the rest on VSS
set strap_x1 [expr {$right + 0.57}]
set strap_x2 [expr {$right + 0.83}]
for {set row 0} {$row < $words} {incr row} {
    set y [word_y $row]
    rect m1 [expr {$right + 0.16}] [expr {$y - 0.115}] [expr {$strap_x2 + 0.03}] [expr {$y + 0.115}]
    rect m1 [expr {$strap_x1 - 0.03}] [expr {$y - 0.13}] [expr {$strap_x2 + 0.03}] [expr {$y + 0.13}]
    rect via1 $strap_x1 [expr {$y - 0.13}] $strap_x2 [expr {$y + 0.13}]
}
rect m2 $strap_x1 $bottom $strap_x2 [expr {[word_y [expr {$replica_driven - 1}]] + 0.16}]
box values [um $strap_x1] [um $bottom] [um $strap_x2] [um [expr {$bottom + 0.26}]]
label RWL s m2
set top_tap_vss [expr {$array_height + 1.015}]
rect m2 $strap_x1 [expr {[word_y $replica_driven] - 0.16}] $strap_x2 [expr {$top_tap_vss + 0.305}]
rect via1 $strap_x1 [expr {$top_tap_vss + 0.015}] $strap_x2 [expr {$top_tap_vss + 0.275}]

# run VSS and VDD spines up the right side
set vss_x1 [expr {$right + 1.2}]
set vss_x2 [expr {$right + 1.8}]
set vdd_x1 [expr {$right + 2.1}]
set vdd_x2 [expr {$right + 2.7}]

# carry a metal 1 line from x to a spine
proc tie_vss {x y} {
    global vss_x1 vss_x2
    rect m1 $x $y $vss_x2 [expr {$y + 0.29}]
    via1_row [expr {$vss_x1 + 0.03}] $y [expr {$vss_x2 - 0.03}] [expr {$y + 0.29}]
}

proc tie_vdd {x y} {
    global vdd_x1 vdd_x2
    rect m1 $x $y $vdd_x2 [expr {$y + 0.29}]
    via1_row [expr {$vdd_x1 + 0.03}] $y [expr {$vdd_x2 - 0.03}] [expr {$y + 0.29}]
}

set x [expr {$right + 0.16}]
tie_vss $x -1.305
tie_vdd $x -0.705
tie_vdd $x [expr {$array_height + 0.415}]
tie_vss $x [expr {$array_height + 1.015}]

# list the rail straps: VVSS on every column edge, VVDD on every column axis
set vvss_straps {}
set vvdd_straps {}
for {set edge 0} {$edge <= $bits} {incr edge} {
    lappend vvss_straps [expr {$edge * $w}]
}
for {set bit 0} {$bit < $bits} {incr bit} {
    lappend vvdd_straps [expr {($bit + 0.5) * $w}]
}
lappend vvss_straps $replica_x $right
lappend vvdd_straps [expr {$replica_x + $w / 2}]

# drop a via from every strap of a list onto a metal 1 line
proc tie_straps {straps x1 y1 x2 y2} {
    foreach x $straps {
        if {$x - 0.13 >= $x1 + 0.03 && $x + 0.13 <= $x2 - 0.03} {
            via1_row [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
        }
    }
}

# draw the rail decoupling: three rows of 12 fingers W=7.6 L=7, a substrate tap row above each
set decap_x 2.0
set decap_width 7.6
set decap_pitch [expr {$decap_width + 1.49}]
set decap_y [expr {$array_height + 1.705}]
proc decap_row {x0 y0 gate channel} {
    global vvss_straps vvdd_straps decap_width
    set top [expr {$y0 + $decap_width}]
    set x1 [fingers $x0 $y0 $decap_width 7 12 ndiff ndc]
    gates $x0 $y0 7 12 [expr {$y0 - 0.13}] [expr {$top + 0.42}]
    for {set k 0} {$k < 12} {incr k} {
        set x [expr {$x0 + 0.29 + $k * 7.29}]
        licon_row pc [expr {$x + 0.13}] [expr {$top + 0.2}] [expr {$x + 6.87}] [expr {$top + 0.37}]
        rect li [expr {$x + 0.05}] [expr {$top + 0.2}] [expr {$x + 6.95}] [expr {$top + 0.37}]
        mcon_row [expr {$x + 0.13}] [expr {$top + 0.2}] [expr {$x + 6.87}] [expr {$top + 0.37}]
    }
    rect m1 $x0 [expr {$top + 0.14}] $x1 [expr {$top + 0.43}]
    if {$gate eq "VDD"} {
        tie_vdd $x0 [expr {$top + 0.14}]
    } else {
        tie_straps $vvdd_straps $x0 [expr {$top + 0.14}] $x1 [expr {$top + 0.43}]
    }

    # tie sources and drains to VSS or VVSS
    foreach y {2.2 4.5} {
        set y [expr {$y0 + $y}]
        for {set k 0} {$k <= 12} {incr k} {
            set x [strip $x0 7 $k]
            mcon_row [expr {$x - 0.085}] [expr {$y + 0.075}] [expr {$x + 0.085}] [expr {$y + 0.245}]
        }
        rect m1 $x0 $y $x1 [expr {$y + 0.32}]
        if {$channel eq "VSS"} {
            tie_vss $x0 $y
        } else {
            tie_straps $vvss_straps $x0 $y $x1 [expr {$y + 0.32}]
        }
    }

    # add the substrate tap row
    set y [expr {$top + 0.8}]
    rect psd $x0 $y $x1 [expr {$y + 0.29}]
    licon_row psc [expr {$x0 + 0.12}] [expr {$y + 0.06}] [expr {$x1 - 0.12}] [expr {$y + 0.23}]
    rect li [expr {$x0 + 0.04}] [expr {$y + 0.06}] [expr {$x1 - 0.04}] [expr {$y + 0.23}]
    mcon_row [expr {$x0 + 0.12}] [expr {$y + 0.06}] [expr {$x1 - 0.12}] [expr {$y + 0.23}]
    tie_vss $x0 $y
}

# Hold each rail against a fixed supply, because a capacitor between the rails lifts VVSS by most
# of the VVDD step at wake and leaves the small footer to pull it back
puts "sh_core: drawing the rail decoupling"
decap_row $decap_x $decap_y VVDD VSS
decap_row $decap_x [expr {$decap_y + $decap_pitch}] VDD VVSS
decap_row $decap_x [expr {$decap_y + 2 * $decap_pitch}] VDD VVSS

# draw the switches and clamps above the decoupling
puts "sh_core: drawing the switches and clamps"
set switch_y [expr {$decap_y + 3 * $decap_pitch + 0.1}]
set top [expr {$switch_y + 6.5}]

# run a met2 port line from a device to the top edge and label it
proc port_up {name x y} {
    global top
    set x [snap $x]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.03}] [expr {$x + 0.13}] $top
    rect via1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.26}]
    box values [um [expr {$x - 0.13}]] [um [expr {$top - 0.26}]] [um [expr {$x + 0.13}]] [um $top]
    label $name n m2
}

# run a met2 jumper from a device line up to a bus
proc jumper {x y1 y2} {
    set x [snap $x]
    rect m2 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] $y2
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] [expr {$y1 + 0.26}]
}

# draw the vclamp: 16 nvt fingers W=0.42 L=0.8, VDD strips up, VVDD strips down
set x0 2.0
set y0 [expr {$switch_y + 1.0}]
set x1 [fingers $x0 $y0 0.42 0.8 16 mvndiff mvndc]
gates $x0 $y0 0.8 16 [expr {$y0 - 0.13}] [expr {$y0 + 0.86}]
for {set k 0} {$k < 16} {incr k} {
    set x [expr {$x0 + 0.29 + $k * 1.09}]
    rect nnfet $x $y0 [expr {$x + 0.8}] [expr {$y0 + 0.42}]
    rect pc [expr {$x + 0.315}] [expr {$y0 + 0.61}] [expr {$x + 0.485}] [expr {$y0 + 0.78}]
    rect li [expr {$x + 0.315}] [expr {$y0 + 0.53}] [expr {$x + 0.485}] [expr {$y0 + 0.86}]
    rect mcon [expr {$x + 0.315}] [expr {$y0 + 0.61}] [expr {$x + 0.485}] [expr {$y0 + 0.78}]
}
for {set k 0} {$k <= 16} {incr k} {
    set x [strip $x0 0.8 $k]
    if {$k % 2} {
        rect li [expr {$x - 0.085}] [expr {$y0 - 0.9}] [expr {$x + 0.085}] [expr {$y0 + 0.1}]
        rect mcon [expr {$x - 0.085}] [expr {$y0 - 0.835}] [expr {$x + 0.085}] [expr {$y0 - 0.665}]
    } else {
        rect li [expr {$x - 0.085}] [expr {$y0 + 0.3}] [expr {$x + 0.085}] [expr {$y0 + 1.5}]
        rect mcon [expr {$x - 0.085}] [expr {$y0 + 1.2}] [expr {$x + 0.085}] [expr {$y0 + 1.37}]
    }
}
rect m1 [expr {$x0 - 0.3}] [expr {$y0 - 0.9}] [expr {$x1 + 0.3}] [expr {$y0 - 0.6}]
tie_straps $vvdd_straps [expr {$x0 - 0.3}] [expr {$y0 - 0.9}] [expr {$x1 + 0.3}] [expr {$y0 - 0.6}]
rect m1 [expr {$x0 - 0.3}] [expr {$y0 + 0.55}] [expr {$x1 + 0.3}] [expr {$y0 + 0.84}]
rect m1 [expr {$x0 - 0.3}] [expr {$y0 + 1.14}] [expr {$x1 + 0.3}] [expr {$y0 + 1.43}]
port_up VGP [expr {1.5 * $w + 1.3475}] [expr {$y0 + 0.565}]
set vclamp_vdd [list [expr {0.5 * $w + 1.3475}] [expr {2.5 * $w + 1.3475}] [expr {3 * $w + 1.3475}]]
foreach x $vclamp_vdd {
    jumper $x [expr {$y0 + 1.155}] [expr {$switch_y + 5.1}]
}

# draw the header: 16 fingers W=5 L=0.35 in a VDD well, VVDD and VDD lines across
set x0 30.0
set y0 [expr {$switch_y + 0.6}]
set x1 [fingers $x0 $y0 5 0.35 16 pdiff pdc]
gates $x0 $y0 0.35 16 [expr {$y0 - 0.13}] [expr {$y0 + 5.485}]
for {set k 0} {$k < 16} {incr k} {
    set x [expr {$x0 + 0.29 + $k * 0.64}]
    rect pc [expr {$x + 0.09}] [expr {$y0 + 5.235}] [expr {$x + 0.26}] [expr {$y0 + 5.405}]
    rect li [expr {$x + 0.09}] [expr {$y0 + 5.155}] [expr {$x + 0.26}] [expr {$y0 + 5.485}]
    rect mcon [expr {$x + 0.09}] [expr {$y0 + 5.235}] [expr {$x + 0.26}] [expr {$y0 + 5.405}]
}
rect m1 [expr {$x0 - 0.3}] [expr {$y0 + 5.175}] [expr {$x1 + 0.3}] [expr {$y0 + 5.465}]
rect nwell [expr {$x0 - 0.74}] [expr {$y0 - 0.18}] [expr {$x1 + 0.18}] [expr {$y0 + 5.4}]
rect nsd [expr {$x0 - 0.56}] $y0 [expr {$x0 - 0.27}] [expr {$y0 + 5}]
lassign [licon_row nsc [expr {$x0 - 0.5}] [expr {$y0 + 0.12}] [expr {$x0 - 0.33}] [expr {$y0 + 4.88}]] a b c d
rect li $a [expr {$b - 0.08}] $c [expr {$d + 0.08}]
foreach y {0.3 1.5 2.7 3.9} net {VVDD VDD VVDD VDD} {
    set y [expr {$y0 + $y}]
    set first [expr {$net eq "VDD" ? 0 : 1}]
    for {set k $first} {$k <= 16} {incr k 2} {
        set x [strip $x0 0.35 $k]
        rect mcon [expr {$x - 0.085}] [expr {$y + 0.075}] [expr {$x + 0.085}] [expr {$y + 0.245}]
    }
    rect m1 [expr {$x0 - 0.6}] $y [expr {$x1 + 0.3}] [expr {$y + 0.32}]
    if {$net eq "VDD"} {
        rect mcon [expr {$x0 - 0.5}] [expr {$y + 0.075}] [expr {$x0 - 0.33}] [expr {$y + 0.245}]
        foreach x [list [expr {5.5 * $w + 1.3475}] [expr {7 * $w + 1.3475}]] {
            jumper $x [expr {$y + 0.03}] [expr {$switch_y + 5.1}]
        }
    } else {
        tie_straps $vvdd_straps [expr {$x0 - 0.6}] $y [expr {$x1 + 0.3}] [expr {$y + 0.32}]
    }
}
port_up SLP [expr {6 * $w + 1.3475}] [expr {$y0 + 5.19}]

# draw the footer: two stacked pairs of fingers W=4 L=0.15 (VSS MID VVSS MID VSS), substrate taps beside
set x0 50.0
set y0 [expr {$switch_y + 0.6}]
set x1 [fingers $x0 $y0 4 0.15 4 ndiff ndc]
gates $x0 $y0 0.15 4 [expr {$y0 - 0.13}] [expr {$y0 + 4.15}]
rect poly [expr {$x0 + 0.29}] [expr {$y0 + 4.15}] [expr {$x0 + 1.76}] [expr {$y0 + 4.48}]
licon_row pc [expr {$x0 + 0.37}] [expr {$y0 + 4.23}] [expr {$x0 + 1.68}] [expr {$y0 + 4.4}]
rect li [expr {$x0 + 0.35}] [expr {$y0 + 4.23}] [expr {$x0 + 1.7}] [expr {$y0 + 4.4}]
mcon_row [expr {$x0 + 0.37}] [expr {$y0 + 4.23}] [expr {$x0 + 1.68}] [expr {$y0 + 4.4}]
rect m1 [expr {$x0 + 0.29}] [expr {$y0 + 4.17}] [expr {$x0 + 2.8}] [expr {$y0 + 4.46}]
port_up SLPB [expr {9.5 * $w + 1.3475}] [expr {$y0 + 4.185}]

# join the two middle strips under the device
set mid1 [strip $x0 0.15 1]
set mid2 [strip $x0 0.15 3]
foreach x [list $mid1 $mid2] {
    rect li [expr {$x - 0.085}] [expr {$y0 - 0.5}] [expr {$x + 0.085}] [expr {$y0 + 0.2}]
}
rect li [expr {$mid1 - 0.085}] [expr {$y0 - 0.5}] [expr {$mid2 + 0.085}] [expr {$y0 - 0.33}]

foreach x [list [expr {$x0 - 0.56}] [expr {$x1 + 0.27}]] {
    rect psd $x $y0 [expr {$x + 0.29}] [expr {$y0 + 4}]
    lassign [licon_row psc [expr {$x + 0.06}] [expr {$y0 + 0.12}] [expr {$x + 0.23}] [expr {$y0 + 3.88}]] a b c d
    rect li $a [expr {$b - 0.08}] $c [expr {$d + 0.08}]
}
foreach y {0.8 1.8 2.8} net {VVSS VSS VVSS} {
    set y [expr {$y0 + $y}]
    set strips [expr {$net eq "VSS" ? {0 4} : {2}}]
    foreach k $strips {
        set x [strip $x0 0.15 $k]
        rect mcon [expr {$x - 0.085}] [expr {$y + 0.075}] [expr {$x + 0.085}] [expr {$y + 0.245}]
    }
    if {$net eq "VSS"} {
        foreach x [list [expr {$x0 - 0.5}] [expr {$x1 + 0.33}]] {
            rect mcon $x [expr {$y + 0.075}] [expr {$x + 0.17}] [expr {$y + 0.245}]
        }
        rect m1 [expr {$x0 - 0.6}] $y [expr {$x1 + 0.6}] [expr {$y + 0.32}]
        jumper [expr {9 * $w + 1.3475}] [expr {$y + 0.03}] [expr {$switch_y + 3.8}]
    } else {
        rect m1 [expr {9 * $w - 0.2}] $y [expr {10 * $w + 0.2}] [expr {$y + 0.32}]
        tie_straps $vvss_straps [expr {9 * $w - 0.2}] $y [expr {10 * $w + 0.2}] [expr {$y + 0.32}]
    }
}

# draw the gclamp: one lvt finger W=4 L=0.5 in its own well, which is tied to VVSS
set x0 60.0
set y0 [expr {$switch_y + 0.6}]
set x1 [fingers $x0 $y0 4 0.5 1 pdiff pdc]
gates $x0 $y0 0.5 1 [expr {$y0 - 0.13}] [expr {$y0 + 4.49}]
rect pfetlvt [expr {$x0 + 0.29}] $y0 [expr {$x0 + 0.79}] [expr {$y0 + 4}]
rect pc [expr {$x0 + 0.455}] [expr {$y0 + 4.24}] [expr {$x0 + 0.625}] [expr {$y0 + 4.41}]
rect li [expr {$x0 + 0.455}] [expr {$y0 + 4.16}] [expr {$x0 + 0.625}] [expr {$y0 + 4.49}]
rect mcon [expr {$x0 + 0.455}] [expr {$y0 + 4.24}] [expr {$x0 + 0.625}] [expr {$y0 + 4.41}]
rect m1 [expr {$x0 + 0.2}] [expr {$y0 + 4.18}] [expr {$x0 + 1.0}] [expr {$y0 + 4.47}]
port_up VGN [expr {11 * $w + 1.3475}] [expr {$y0 + 4.195}]
rect nwell [expr {$x0 - 0.74}] [expr {$y0 - 0.18}] [expr {$x1 + 0.18}] [expr {$y0 + 4.18}]
rect nsd [expr {$x0 - 0.56}] $y0 [expr {$x0 - 0.27}] [expr {$y0 + 4}]
lassign [licon_row nsc [expr {$x0 - 0.5}] [expr {$y0 + 0.12}] [expr {$x0 - 0.33}] [expr {$y0 + 3.88}]] a b c d
rect li $a [expr {$b - 0.08}] $c [expr {$d + 0.08}]
foreach y {0.8 2.8} {
    set y [expr {$y0 + $y}]
    rect mcon [expr {$x0 - 0.5}] [expr {$y + 0.075}] [expr {$x0 - 0.33}] [expr {$y + 0.245}]
    set x [strip $x0 0.5 0]
    rect mcon [expr {$x - 0.085}] [expr {$y + 0.075}] [expr {$x + 0.085}] [expr {$y + 0.245}]
    rect m1 [expr {11 * $w - 0.2}] $y [expr {$x0 + 0.4}] [expr {$y + 0.32}]
    tie_straps $vvss_straps [expr {11 * $w - 0.2}] $y [expr {$x0 + 0.4}] [expr {$y + 0.32}]
}
set y [expr {$y0 + 1.8}]
set x [strip $x0 0.5 1]
rect mcon [expr {$x - 0.085}] [expr {$y + 0.075}] [expr {$x + 0.085}] [expr {$y + 0.245}]
rect m1 [expr {$x0 + 0.7}] $y [expr {11.5 * $w + 1.6}] [expr {$y + 0.32}]
jumper [expr {11.5 * $w + 1.3475}] [expr {$y + 0.03}] [expr {$switch_y + 3.8}]

# run the buses in met3 over the switches and tap the straps up into them
set bus_right $vdd_x2
proc bus {name y1 y2} {
    global bus_right
    rect m3 -0.6 $y1 $bus_right $y2
    box values [um -0.6] [um $y1] [um 0.4] [um $y2]
    label $name w m3
}

proc bus_tap {x y1 y2} {
    set x [snap $x]
    rect m2 [expr {$x - 0.14}] $y1 [expr {$x + 0.14}] $y2
    via2_row [expr {$x - 0.14}] [expr {$y1 + 0.045}] [expr {$x + 0.14}] [expr {$y2 - 0.045}]
}

set strap_top [expr {$switch_y + 5.2}]
foreach x $vvss_straps {
    rect m2 [expr {$x - 0.13}] [expr {$array_height + 0.16}] [expr {$x + 0.13}] $strap_top
    bus_tap $x [expr {$switch_y + 0.3}] [expr {$switch_y + 1.2}]
}
foreach x $vvdd_straps {
    rect m2 [expr {$x - 0.13}] [expr {$array_height + 0.16}] [expr {$x + 0.13}] $strap_top
    bus_tap $x [expr {$switch_y + 1.6}] [expr {$switch_y + 2.5}]
}
foreach x [list [expr {9 * $w + 1.3475}] [expr {11.5 * $w + 1.3475}]] {
    bus_tap $x [expr {$switch_y + 2.9}] [expr {$switch_y + 3.8}]
}
foreach x [concat $vclamp_vdd [list [expr {5.5 * $w + 1.3475}] [expr {7 * $w + 1.3475}]]] {
    bus_tap $x [expr {$switch_y + 4.2}] [expr {$switch_y + 5.1}]
}
rect m2 $vss_x1 -1.305 $vss_x2 [expr {$switch_y + 3.8}]
rect m2 $vdd_x1 -0.705 $vdd_x2 [expr {$switch_y + 5.1}]
via2_row $vss_x1 [expr {$switch_y + 2.945}] $vss_x2 [expr {$switch_y + 3.755}]
via2_row $vdd_x1 [expr {$switch_y + 4.245}] $vdd_x2 [expr {$switch_y + 5.055}]
bus VVSS [expr {$switch_y + 0.3}] [expr {$switch_y + 1.2}]
bus VVDD [expr {$switch_y + 1.6}] [expr {$switch_y + 2.5}]
bus VSS [expr {$switch_y + 2.9}] [expr {$switch_y + 3.8}]
bus VDD [expr {$switch_y + 4.2}] [expr {$switch_y + 5.1}]

# write the GDS
select top cell
gds write sh_core.gds
puts [format "sh_core: wrote sh_core.gds, %.2f by %.2f um" [expr {[box width] * 0.005}] [expr {[box height] * 0.005}]]
quit -noprompt
