# Paint, contact and device-placement helpers shared by the block scripts.
# Sizes are in um. A block script sources this file, calls begin, draws, and
# calls finish, which checks the full rules and writes build/layout/NAME.gds.

set output [file join [pwd] build layout]

proc begin {name} {
    global output
    file mkdir $output
    drc off
    snap internal
    load $name
    select top cell
}

proc finish {name} {
    global output
    select top cell
    drc on
    drc check
    drc catchup
    puts "drc errors: [drc list count total]"
    if {[info exists ::env(DRC_REPORT)]} {
        foreach {why boxes} [drc listall why] {
            foreach b $boxes { puts "DRC: $why :: [lmap v $b {expr {$v * 0.005}}]" }
        }
    }
    gds write [file join $output $name.gds]
}

# local transform: x is shifted by origin_x, y is mirrored about origin_y when flip is -1
set origin_x 0.0
set origin_y 0.0
set flip 1

proc at {y} {
    global origin_y flip
    return [expr {$origin_y + $flip * $y}]
}

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    global origin_x
    set ya [at $y1]
    set yb [at $y2]
    if {$ya > $yb} { lassign [list $yb $ya] ya yb }
    box [um [expr {$origin_x + $x1}]] [um $ya] [um [expr {$origin_x + $x2}]] [um $yb]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One generated layout for each device size, placed centred at x, y. Types are
# nfet, pfet, and pfet_hvt for the high-threshold pfet; turn rotates the device by
# 90 degrees, so that its gate runs horizontally; nf is the number of fingers of
# width w each.
array set devices {}
proc fet {type w l x y {turn 0} {nf 1}} {
    global devices origin_x
    set key "$type $w $l $nf"
    if {![info exists devices($key)]} {
        box 0 0 0 0
        set device [string map {hvt 01v8_hvt} $type]
        if {$device eq $type} {
            set device ${type}_01v8
        }
        magic::gencell sky130::sky130_fd_pr__$device scratch \
            w $w l $l nf $nf m 1 guard 0 topc 0 botc 0
        set devices($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    box 0 0 0 0
    set px [um [expr {$origin_x + $x}]]
    set py [um [at $y]]
    if {$turn} {
        getcell $devices($key) 90 child 0 0 parent $px $py
    } else {
        getcell $devices($key) child 0 0 parent $px $py
    }
    select clear
}

# contact stacks, from a poly or an m1 pad up to the named layer
proc polycon {x y {top metal1}} {
    square poly $x $y 0.33
    square pc $x $y 0.17
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    if {$top eq "li"} return
    square viali $x $y 0.17
    square metal1 $x $y 0.29
    if {$top eq "metal1"} return
    up $x $y $top
}

proc up {x y top} {
    square metal1 $x $y 0.32
    square via1 $x $y 0.26
    square metal2 $x $y 0.32
    if {$top eq "metal2"} return
    square metal2 $x $y 0.38
    square via2 $x $y 0.28
    square metal3 $x $y 0.38
}

proc liup {x y} {
    square li $x $y 0.33
    square viali $x $y 0.17
    square metal1 $x $y 0.29
}

proc tap {kind x y} {
    if {$kind eq "n"} {
        square nsd $x $y 0.42
        square nsc $x $y 0.17
    } else {
        square psd $x $y 0.42
        square psc $x $y 0.17
    }
    liup $x $y
}

# single-finger devices side by side, each sharing its source or drain with the next
proc row {type w l x y count} {
    set pitch [expr {$l + 0.29}]
    for {set i 0} {$i < $count} {incr i} {
        fet $type $w $l [expr {$x + $i * $pitch}] $y
    }
}

# a vertical metal1 strip centred on x
proc strip {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# a vertical gate line of length l centred on x
proc gateline {x y1 y2 {l 0.15}} {
    set half [expr {$l / 2.0}]
    rect poly [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# poly contact on local interconnect, narrow enough for gates 0.44 apart. A
# contact between two gates of one net spans both (span 0.59), to leave no poly
# notch beside it.
proc gatecon {x y {span 0.27}} {
    set half [expr {$span / 2.0}]
    rect poly [expr {$x - $half}] [expr {$y - 0.165}] [expr {$x + $half}] [expr {$y + 0.165}]
    square pc $x $y 0.17
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
}

# metal1 to metal2
proc via12 {x y} {
    square via1 $x $y 0.26
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

# a horizontal strip from x1 to x2, centred on y
proc hstrip {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# a port, labelled on metal in the top cell; coordinates are absolute
proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}
