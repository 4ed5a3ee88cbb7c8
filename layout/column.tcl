# The bitline column: sense amplifier, precharge_write and 16 bitcells, one
# bitcell pitch wide, with its wordlines and controls reaching both side edges.
source [file join [pwd] layout paint.tcl]

set pitch 7.2
set cell_height 2.2
set array_bottom 21.4
set words 16

begin column

proc hline {layer y width} {
    global pitch
    hstrip $layer 0 $pitch $y $width
}

# bitcell: vss rail on the lower edge, bitline contacts and vdd on the upper edge,
# both shared with the mirrored neighbour
set bitline_x 1.325
set pullup_x 2.62
set gate_x 3.15
set wordline_x 0.55

proc bitcell {index} {
    global origin_y flip cell_height array_bottom pitch
    global bitline_x pullup_x gate_x wordline_x
    set h $cell_height
    if {$index % 2 == 0} {
        set origin_y [expr {$array_bottom + $index * $h}]
        set flip 1
    } else {
        set origin_y [expr {$array_bottom + ($index + 1) * $h}]
        set flip -1
    }

    foreach side {0 1} {
        if {$side == 0} {
            set xn $bitline_x
            set xp $pullup_x
            set xw $wordline_x
            set dir 1
        } else {
            set xn [expr {$pitch - $bitline_x}]
            set xp [expr {$pitch - $pullup_x}]
            set xw [expr {$pitch - $wordline_x}]
            set dir -1
        }
        set xg [expr {$pitch - $gate_x}]
        if {$side == 0} { set xg $gate_x }

        # pull-down, access and pull-up devices
        fet nfet 0.84 0.15 $xn 0.22 1
        fet nfet 0.55 0.15 $xn [expr {$h - 0.22}] 1
        fet pfet 0.42 0.5 $xp [expr {$h - 0.395}] 1

        # storage node between pull-down and access device
        rect metal1 [expr {$xn - 0.115}] 0.44 [expr {$xn + 0.115}] [expr {$h - 0.44}]
        rect metal1 [expr {$xn - 0.275}] [expr {$h - 0.79}] [expr {$xn + 0.275}] [expr {$h - 0.44}]

        # gate poly of pull-down and pull-up, tied to the opposite node
        set gate_in [expr {$xg - 0.075}]
        set gate_out [expr {$xg + 0.075}]
        if {$dir == 1} {
            rect poly [expr {$xn + 0.5}] 0.145 $gate_out 0.295
            rect poly [expr {$xp + 0.3}] [expr {$h - 0.645}] $gate_out [expr {$h - 0.145}]
        } else {
            rect poly $gate_in 0.145 [expr {$xn - 0.5}] 0.295
            rect poly $gate_in [expr {$h - 0.645}] [expr {$xp - 0.3}] [expr {$h - 0.145}]
        }
        rect poly $gate_in 0.145 $gate_out [expr {$h - 0.145}]

        # access gate to the wordline stack
        if {$dir == 1} {
            rect poly [expr {$xw - 0.075}] [expr {$h - 0.295}] [expr {$xn - 0.3}] [expr {$h - 0.145}]
        } else {
            rect poly [expr {$xn + 0.3}] [expr {$h - 0.295}] [expr {$xw + 0.075}] [expr {$h - 0.145}]
        }
        rect poly [expr {$xw - 0.075}] [expr {$h - 1.0}] [expr {$xw + 0.075}] [expr {$h - 0.145}]
        polycon $xw [expr {$h - 1.0}] metal3
    }

    # cross-coupling: q at the pull-up drain level, qb lower down
    set xq $bitline_x
    set xqb [expr {$pitch - $bitline_x}]
    set right_gate [expr {$pitch - $gate_x}]
    set right_pullup [expr {$pitch - $pullup_x}]
    set yq [expr {$h - 0.79}]
    set yqb 0.81
    polycon $right_gate $yq
    polycon $gate_x $yqb
    rect metal1 [expr {$xq - 0.115}] [expr {$yq - 0.115}] [expr {$right_gate + 0.16}] [expr {$yq + 0.115}]
    rect metal1 [expr {$gate_x - 0.16}] [expr {$yqb - 0.115}] [expr {$xqb + 0.115}] [expr {$yqb + 0.115}]
    rect metal1 [expr {$right_pullup - 0.115}] $yqb [expr {$right_pullup + 0.115}] $yq

    # supplies and taps
    # p-taps sit on both side edges because the well strip cuts the cell in two,
    # and the full rule set (LU.2) measures tap distance around it
    rect metal1 0 -0.17 $pitch 0.17
    tap p 0.3 0
    tap p [expr {$pitch - 0.3}] 0
    rect metal1 [expr {$pullup_x - 0.21}] [expr {$h - 0.115}] [expr {$pitch - $pullup_x + 0.21}] [expr {$h + 0.115}]
    tap n [expr {$pitch / 2}] $h
    up [expr {$pitch / 2}] $h metal3
    rect metal3 0 [expr {$h - 0.2}] $pitch [expr {$h + 0.2}]
    rect metal3 0 [expr {$h - 1.17}] $pitch [expr {$h - 0.83}]
    foreach x [list 0.16 [expr {$pitch - 0.16}]] {
        rect metal1 [expr {$x - 0.16}] -0.16 [expr {$x + 0.16}] 0.16
        rect via1 [expr {$x - 0.13}] -0.13 [expr {$x + 0.13}] 0.13
        rect metal2 [expr {$x - 0.16}] -0.16 [expr {$x + 0.16}] 0.16
    }

    set origin_y 0.0
    set flip 1
}

# bitline contact on the shared upper edge of a pair, one for each bitline
proc bitline_contacts {boundary} {
    global bitline_x pitch
    foreach x [list $bitline_x [expr {$pitch - $bitline_x}]] {
        up $x $boundary metal2
    }
}

proc sense_amp {} {
    global pitch
    set mid [expr {$pitch / 2}]

    # footer, turned so that its gate leaves at both ends to sae
    fet nfet 2 0.15 $mid 2.2 1
    rect poly 2.3 2.125 4.9 2.275
    foreach x {2.3 4.9} {
        polycon $x 2.2
        rect metal1 [expr {$x - 0.115}] 0.85 [expr {$x + 0.115}] 2.2
        up $x 0.85 metal3
    }
    rect metal1 [expr {$mid - 0.115}] 0.35 [expr {$mid + 0.115}] 1.98

    # tail
    # generated source strips end at the diffusion edge, so they are extended onto the wire
    rect metal1 2.93 3.44 4.27 3.66
    rect metal1 2.93 3.44 3.16 3.85
    rect metal1 4.04 3.44 4.27 3.85
    rect metal1 [expr {$mid - 0.115}] 2.42 [expr {$mid + 0.115}] 3.66

    # latch and output inverters, mirrored about the centre line
    foreach {x w l} {0.545 0.42 0.15 2.65 2 0.5} {
        fet nfet $w $l $x 4.85
        fet nfet $w $l [expr {$pitch - $x}] 4.85
    }
    # the output pull-up is centred 55 nm outward to keep poly spacing to the dummy beside the isolation device
    foreach {x w l} {0.49 0.84 0.2 1.545 1 0.15 2.65 0.84 0.3} {
        fet pfet $w $l $x 7.9
        fet pfet $w $l [expr {$pitch - $x}] 7.9
    }

    # dummy poly beside the latch nfets and around the isolation devices and latch pfets
    foreach {x y half} {1.96 4.85 1.0 1.03 7.9 0.5 2.06 7.9 0.5 3.24 7.9 0.5} {
        rect poly [expr {$x - 0.075}] [expr {$y - $half}] [expr {$x + 0.075}] [expr {$y + $half}]
        rect poly [expr {$pitch - $x - 0.075}] [expr {$y - $half}] [expr {$pitch - $x + 0.075}] [expr {$y + $half}]
    }

    # shared gates between the n and p rows
    # the output gate jogs onto the pull-up's offset gate in the field, because Magic flags a 30 nm
    # step at the device edge (poly.1a)
    foreach {x half bottom top} {2.65 0.165 5.98 7.35 0.545 0.075 5.19 7.2 0.49 0.1 7.05 7.35} {
        rect poly [expr {$x - $half}] $bottom [expr {$x + $half}] $top
        rect poly [expr {$pitch - $x - $half}] $bottom [expr {$pitch - $x + $half}] $top
    }

    # sense_bl and sense_blb drains
    rect metal1 2.14 5.85 2.47 7.48
    rect metal1 4.73 5.85 5.06 7.48
    rect metal1 1.65 7.8 2.47 8.0
    rect metal1 4.73 7.8 5.55 8.0

    # cross-coupling
    # Each node leaves its output gate and drain on the lower track and reaches the far latch gate
    # on the upper one. Where the two cross on the centre line, sense_blb steps over on metal1 and
    # sense_bl carries the same contacts and metal1 pads.
    foreach {x y} {0.545 6.35 2.65 6.95} {
        polycon $x $y li
        polycon [expr {$pitch - $x}] $y li
    }
    foreach {x y} {2.305 6.35 3.15 6.35 3.15 6.95} {
        liup $x $y
        liup [expr {$pitch - $x}] $y
    }
    rect li 0.545 6.265 [expr {$mid + 0.085}] 6.435
    rect li 4.05 6.265 6.655 6.435
    rect li [expr {$mid - 0.085}] 6.865 4.55 7.035
    rect li 2.65 6.865 3.15 7.035

    # crossing, sense_bl on local interconnect and sense_blb on metal1
    rect li [expr {$mid - 0.085}] 6.265 [expr {$mid + 0.085}] 7.035
    rect metal1 [expr {$mid - 0.115}] 6.235 4.05 6.465
    rect metal1 [expr {$mid - 0.115}] 6.235 [expr {$mid + 0.115}] 7.065
    rect metal1 3.15 6.835 [expr {$mid + 0.115}] 7.065

    # outputs leave on metal2 at the lower edge
    foreach x {0.765 6.435} {
        up $x 4.85 metal2
        up $x 7.9 metal2
        rect metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 7.9
    }

    # mirror image of d on the left half, tied to d to keep its coupling to the latch common-mode
    rect metal2 2.8 0.25 4.4 0.45
    rect metal2 2.8 0.25 3.0 9.2

    # supply straps of the rows
    foreach x {0.325 6.875} {
        rect metal1 [expr {$x - 0.115}] 0.35 [expr {$x + 0.115}] 4.64
        rect metal1 [expr {$x - 0.115}] 8.32 [expr {$x + 0.115}] 9.5
    }
    foreach x {2.945 4.255} {
        rect metal1 [expr {$x - 0.115}] 8.32 [expr {$x + 0.115}] 9.5
    }

    # isolation gates
    rect poly 1.47 8.775 5.73 8.925
    rect poly 1.47 8.4 1.62 8.925
    rect poly 5.58 8.4 5.73 8.925
    polycon $mid 8.85 metal3

    # bitlines onto the isolation devices
    up 1.325 7.9 metal2
    up 5.875 7.9 metal2
}

proc precharge_write {} {
    global pitch
    set mid [expr {$pitch / 2}]

    # write pull-ups and inverter pfets
    fet pfet 1 0.15 0.545 11.3
    fet pfet 1.5 0.15 1.545 11.3
    fet pfet 1.5 0.15 2.545 11.3
    fet pfet 1 0.25 $mid 11.3
    fet pfet 1.5 0.15 4.655 11.3
    fet pfet 1.5 0.15 5.655 11.3

    # write pull-downs and inverter nfets
    fet nfet 0.5 0.15 0.545 14.55
    fet nfet 2 0.15 1.545 14.55
    fet nfet 2 0.15 2.545 14.55
    fet nfet 0.5 0.15 $mid 14.55
    fet nfet 2 0.15 4.655 14.55
    fet nfet 2 0.15 5.655 14.55

    # precharge and equaliser
    fet pfet_hvt 2 0.15 1.105 18.7
    fet pfet_hvt 1 0.15 2.3 18.7
    fet pfet_hvt 2 0.15 6.095 18.7

    # stack midpoints
    foreach y {11.3 14.55} {
        rect metal1 1.65 [expr {$y - 0.1}] 2.44 [expr {$y + 0.1}]
        rect metal1 4.76 [expr {$y - 0.1}] 5.55 [expr {$y + 0.1}]
    }
    rect metal1 1.21 18.6 2.195 18.8
    rect metal1 2.405 18.6 5.99 18.8

    # supply straps
    foreach {x y1 y2} {0.325 9.5 10.8  2.765 9.5 10.55  3.33 9.5 10.8  4.435 9.5 10.55
                       0.325 14.8 16.6  2.765 15.55 16.6  3.38 14.8 16.6  4.435 15.55 16.6
                       0.885 19.7 20.3  6.315 19.7 20.3} {
        rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
    }

    # wen_n: inverter output to the pull-up stack gates
    rect metal1 0.65 9.9 0.88 14.3
    polycon 0.95 10.0
    rect poly 0.785 9.925 5.73 10.075
    rect poly 1.47 9.925 1.62 10.42
    rect poly 5.58 9.925 5.73 10.42

    # shared gates between the rows
    rect poly 0.47 11.93 0.62 14.17
    rect poly 2.47 12.18 2.62 13.42
    rect poly 3.525 11.93 3.675 14.17
    rect poly 4.58 12.18 4.73 13.42

    # d_n
    polycon 2.545 12.55
    rect metal1 2.545 12.44 3.985 12.66
    rect metal1 3.705 11.8 3.985 14.3

    # d from the lower edge
    rect poly $mid 13.075 4.655 13.225
    polycon 4.3 13.15 metal2
    rect poly 4.135 12.985 4.73 13.315
    rect metal2 4.2 0 4.4 13.15

    # wen to the pull-down stack gates and the inverter
    rect poly 0.47 14.93 0.62 16.075
    rect poly 1.47 15.68 1.62 16.075
    rect poly 5.58 15.68 5.73 16.075
    rect poly 0.47 15.925 5.73 16.075
    polycon 2.0 16.0 metal3

    # pchb
    rect poly 1.03 17.175 6.17 17.325
    rect poly 1.03 17.175 1.18 17.7
    rect poly 2.225 17.175 2.375 18.2
    rect poly 6.02 17.175 6.17 17.7
    polycon 3.0 17.25 metal3

    # bitlines
    foreach x {1.325 5.875} {
        foreach y {11.3 14.55 18.7} {
            up $x $y metal2
        }
    }
}

# assembly
sense_amp
precharge_write
for {set index 0} {$index < $words} {incr index} {
    bitcell $index
}
for {set pair 0} {$pair < $words / 2} {incr pair} {
    bitline_contacts [expr {$array_bottom + (2 * $pair + 1) * $cell_height}]
}
set top [expr {$array_bottom + $words * $cell_height}]

# wells
rect nwell 0 7.0 $pitch 12.6
rect nwell 0 17.05 $pitch 20.8
rect nwell 2.1 20.8 5.1 $top

# supply rails and taps of the periphery
foreach y {0.35 16.6} {
    hline metal1 $y 0.34
}
foreach y {9.5 20.3} {
    hline metal1 $y 0.34
}
foreach x {1.5 5.7} { tap p $x 0.35 }
tap p 6.5 16.6
foreach x {0.9 6.3} { tap n $x 9.5 }
tap n 3.0 20.3

# vss straps on both side edges, vdd strap on the centre line
foreach x [list 0 [expr {$pitch - 0.16}]] {
    rect metal2 $x 0.18 [expr {$x + 0.16}] $top
}
foreach y {0.35 16.6} {
    foreach x [list 0.16 [expr {$pitch - 0.16}]] {
        up $x $y metal2
    }
}
set mid [expr {$pitch / 2}]
rect metal2 [expr {$mid - 0.15}] 9.34 [expr {$mid + 0.15}] [expr {$top - $cell_height}]
foreach y {9.5 20.3} {
    up $mid $y metal2
}

# bitlines
foreach x [list $bitline_x [expr {$pitch - $bitline_x}]] {
    rect metal2 [expr {$x - 0.1}] 7.9 [expr {$x + 0.1}] [expr {$top - $cell_height}]
}

# control lines
foreach y {0.85 8.85 16.0 17.25} {
    hline metal3 $y 0.34
}

# labels
for {set index 0} {$index < $words} {incr index} {
    if {$index % 2 == 0} {
        set y [expr {$array_bottom + $index * $cell_height + $cell_height - 1.0}]
    } else {
        set y [expr {$array_bottom + $index * $cell_height + 1.0}]
    }
    pin wl$index metal3 0 [expr {$y - 0.17}] 0.3 [expr {$y + 0.17}]
}
pin sae metal3 0 0.68 0.3 1.02
pin iso metal3 0 8.68 0.3 9.02
pin wen metal3 0 15.83 0.3 16.17
pin pchb metal3 0 17.08 0.3 17.42
pin vss metal1 0 0.18 0.3 0.52
pin vdd metal1 0 9.33 0.3 9.67
pin outb metal2 0.665 0 0.865 0.2
pin out metal2 6.335 0 6.535 0.2
pin d metal2 4.2 0 4.4 0.2
set y [expr {$array_bottom + 8 * $cell_height}]
pin bl metal2 [expr {$bitline_x - 0.1}] [expr {$y - 0.5}] [expr {$bitline_x + 0.1}] [expr {$y + 0.5}]
pin blb metal2 [expr {$pitch - $bitline_x - 0.1}] [expr {$y - 0.5}] [expr {$pitch - $bitline_x + 0.1}] [expr {$y + 0.5}]
finish column
quit -noprompt
