# The sense timer beside the column periphery, with the SAE, ISO and WEN
# drivers at the right edge where their lines start.
source [file join [pwd] layout paint.tcl]

set width 9.2

begin sense_timer

proc listrip {x y1 y2} {
    rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

proc gatevia {x y {span 0.27}} {
    gatecon $x $y $span
    square viali $x $y 0.17
    up $x $y metal2
}

proc via2 {x y} {
    square metal2 $x $y 0.38
    square via2 $x $y 0.28
    square metal3 $x $y 0.38
}

# li track from a gate contact to a stack up to metal2
proc lirun {x1 x2 y} {
    rect li [expr {min($x1, $x2)}] [expr {$y - 0.085}] [expr {max($x1, $x2)}] [expr {$y + 0.085}]
    liup $x2 $y
    up $x2 $y metal2
}

# vertical metal2 tracks on the left: we, phi2, web, phi2_delayed
set we_x 0.4
set phi2_x 0.96
set web_x 1.52
set delayed_x 2.57

# sae driver and sense enable nand, between the lower vss rail and the vdd rail
# Every place in the driver follows from its gate length. Its left end stays in
# place and its rails and sae line run to its last finger, so that a driver of
# another length stays wired.
set sae_length 0.15
set sae_pitch [expr {$sae_length + 0.29}]
proc sae_at {steps} {
    global sae_x sae_pitch
    return [expr {$sae_x + $steps * $sae_pitch}]
}
set sae_left [expr {$width - 4.015}]
set sae_x [expr {$sae_left + ($sae_length - 0.15) / 2.0}]
set sae_n_x [sae_at 2]
set sae_right [expr {[sae_at 7.5] + 0.715}]
set sae_gate_half [expr {$sae_length / 2.0}]
row pfet_hvt 3 $sae_length $sae_x 7.1 6
row nfet 1 $sae_length $sae_n_x 1.8 6
rect poly [expr {$sae_n_x - $sae_gate_half}] 2.4 [expr {[sae_at 7] + $sae_gate_half}] 2.6
for {set i 2} {$i < 6} {incr i} {
    gateline [sae_at $i] 2.3 5.6 $sae_length
}
rect poly [expr {$sae_left - 0.665}] 5.17 [expr {[sae_at 5] + $sae_gate_half}] 5.5
set sae_gate_x [expr {$sae_left - 0.5}]
polycon $sae_gate_x 5.25
up $sae_gate_x 5.25 metal2

strip [sae_at 0.5] 0.69 5.6
foreach steps {2.5 4.5} {
    strip [sae_at $steps] 0.69 5.6
}
strip [sae_at 6.5] 0.69 1.3
foreach steps {0.5 2.5 4.5 6.5} {
    up [sae_at $steps] 0.85 metal3
}
foreach steps {1.5 3.5 5.5 7.5} {
    strip [sae_at $steps] 0.35 1.3
}
foreach steps {-0.5 1.5 3.5 5.5} {
    strip [sae_at $steps] 8.6 9.5
}
rect metal3 [expr {$sae_x + 0.03}] 0.68 [expr {max($width, $sae_right)}] 1.02
foreach y {0.35 9.5} {
    hstrip metal1 $sae_x [expr {max($width, $sae_right)}] $y 0.34
}

# nand3 stack: web at vss, then phi2, then phi2_delayed at sae_n
set nand3_x [expr {$sae_left - 1.88}]
row nfet 4 0.15 $nand3_x 2.88 3
row pfet_hvt 2 0.15 $nand3_x 7.6 3
for {set i 0} {$i < 3} {incr i} {
    gateline [expr {$nand3_x + 0.44 * $i}] 4.88 6.6
}
foreach {i y track} [list 0 5.16 $web_x 1 5.72 $phi2_x 2 6.28 $delayed_x] {
    set x [expr {$nand3_x + 0.44 * $i}]
    gatecon $x $y
    lirun $x $track $y
}
set x [expr {$nand3_x + 1.1}]
strip $x 4.88 6.6
rect metal1 [expr {$x - 0.115}] 5.09 [expr {$sae_gate_x + 0.16}] 5.41
strip [expr {$nand3_x - 0.22}] 0.35 0.88
foreach offset {-0.22 0.66} {
    strip [expr {$nand3_x + $offset}] 8.6 9.5
}
foreach offset {0.22 1.1} {
    listrip [expr {$nand3_x + $offset}] 8.6 8.96
}
rect li [expr {$nand3_x + 0.135}] 8.79 [expr {$nand3_x + 1.185}] 8.96

# iso nand and wen driver, between the vdd rail and the upper vss rail
set iso_x [expr {$width - 6.655}]
row pfet_hvt 2.25 0.15 $iso_x 11.125 12
row nfet 2 0.15 $iso_x 14.95 8
set wen_n_x [expr {$iso_x + 4.4}]
row nfet 0.75 0.15 $wen_n_x 15.275 4
for {set i 0} {$i < 8} {incr i} {
    gateline [expr {$iso_x + 0.44 * $i}] 12.25 13.95
}
foreach i {8 9} {
    gateline [expr {$iso_x + 0.44 * $i}] 12.25 13.175
}
foreach i {10 11} {
    gateline [expr {$iso_x + 0.44 * $i}] 12.25 14.9
}
foreach i {12 13} {
    gateline [expr {$iso_x + 0.44 * $i}] 13.025 14.9
}
rect poly [expr {$iso_x - 0.075}] 13.025 [expr {$iso_x + 1.395}] 13.175
rect poly [expr {$iso_x + 1.685}] 13.025 [expr {$iso_x + 5.795}] 13.175
gatevia [expr {$iso_x + 0.66}] 13.1 0.59
gatevia [expr {$iso_x + 3.74}] 13.1 0.59

# iso and wen drains joined on local interconnect above the pfets
foreach j {1 3 5 7 9 11} {
    listrip [expr {$iso_x + 0.44 * $j - 0.22}] 12.25 12.63
}
rect li [expr {$iso_x + 0.135}] 12.46 [expr {$iso_x + 2.945}] 12.63
rect li [expr {$iso_x + 3.655}] 12.46 [expr {$iso_x + 4.705}] 12.63
foreach j {0 2 4 6 8} {
    listrip [expr {$iso_x + 0.44 * $j - 0.22}] 13.57 13.95
}
rect li [expr {$iso_x - 0.305}] 13.57 [expr {$iso_x + 3.385}] 13.74
foreach j {1 3} {
    strip [expr {$iso_x + 0.44 * $j - 0.22}] 12.25 13.95
}
strip [expr {$iso_x + 4.62}] 12.25 16.16
strip [expr {$iso_x + 5.5}] 15.65 16.16
foreach j {0 2 4 6 8 10 12} {
    strip [expr {$iso_x + 0.44 * $j - 0.22}] 9.5 10.0
}
foreach j {5 7} {
    strip [expr {$iso_x + 0.44 * $j - 0.22}] 15.95 16.6
}
foreach offset {4.18 5.06 5.94} {
    strip [expr {$iso_x + $offset}] 15.65 16.6
}
foreach offset {4.62 5.5} {
    up [expr {$iso_x + $offset}] 16.0 metal3
}
rect metal3 [expr {$iso_x + 4.43}] 15.83 $width 16.17

# iso leaves on metal3 below the vdd rail
set x [expr {$iso_x + 2.86}]
up $x 10.4 metal2
rect metal2 [expr {$x - 0.1}] 8.85 [expr {$x + 0.1}] 10.4
via2 $x 8.85
rect metal3 [expr {$x - 0.19}] 8.68 $width 9.02

# sae_n up from the sae driver gate to the iso gates
set x [expr {$iso_x + 0.66}]
rect metal2 [expr {$x - 0.1}] 9.4 [expr {$x + 0.1}] 13.1
rect metal2 [expr {$x - 0.1}] 9.4 [expr {$sae_gate_x + 0.1}] 9.6
rect metal2 [expr {$sae_gate_x - 0.1}] 5.25 [expr {$sae_gate_x + 0.1}] 9.6

# delay chain, we inverter and wen nand, between the upper vss and vdd rails
# The pfets end 0.16 below the vdd rail, so that their drains clear it.
set gate_y 18.2
set web_gate 1.3
fet nfet 0.5 0.15 $web_gate 17.17
fet pfet 1 0.15 $web_gate 19.47
gateline $web_gate 17.42 18.97
gatecon $web_gate $gate_y
lirun $web_gate $we_x $gate_y
strip $web_x 17.42 18.97
up $web_x 17.9 metal2
strip [expr {$web_gate - 0.22}] 16.6 16.92
strip [expr {$web_gate - 0.22}] 19.97 20.3

set delayed_gate 2.35
fet nfet 0.42 0.15 $delayed_gate 17.13
fet pfet_hvt 1.1 0.15 $delayed_gate 19.42
gateline $delayed_gate 17.34 18.87
gatecon $delayed_gate $gate_y
strip $delayed_x 17.34 18.87
up $delayed_x 17.9 metal2
strip [expr {$delayed_gate - 0.22}] 16.6 16.92
strip [expr {$delayed_gate - 0.22}] 19.97 20.3

# first stage drawn mirrored, so that its output meets the second stage's input
set delay_gate 3.5
fet nfet 0.75 0.15 $delay_gate 17.295
fet pfet_hvt 0.84 0.15 $delay_gate 19.55
gateline $delay_gate 17.67 19.13
gatecon $delay_gate 18.65
set x [expr {$delay_gate - 0.22}]
strip $x 17.67 19.13
rect li $delayed_gate [expr {$gate_y - 0.085}] $x [expr {$gate_y + 0.085}]
liup $x $gate_y
lirun $delay_gate 4.0 18.65
strip [expr {$delay_gate + 0.22}] 16.6 16.92
strip [expr {$delay_gate + 0.22}] 19.97 20.3

# wen nand: phi2_early on the first three pfets and the first two nfets, we on the rest
set nand2_x [expr {$width - 3.575}]
set strap_y 18.635
row pfet 0.5 0.15 [expr {$nand2_x - 0.44}] 19.545 6
row nfet 1.25 0.15 $nand2_x 17.685 4
for {set i 0} {$i < 4} {incr i} {
    gateline [expr {$nand2_x + 0.44 * $i}] 18.31 19.3
}
foreach i {-1 4} {
    gateline [expr {$nand2_x + 0.44 * $i}] $strap_y 19.3
}
rect poly [expr {$nand2_x - 0.515}] 18.56 [expr {$nand2_x + 0.515}] 18.71
rect poly [expr {$nand2_x + 0.805}] 18.56 [expr {$nand2_x + 1.835}] 18.71
set phi2_nand [expr {$nand2_x - 0.22}]
set we_nand [expr {$nand2_x + 1.54}]
gatevia $phi2_nand $strap_y 0.59
gatevia $we_nand $strap_y 0.59
set x [expr {$nand2_x + 0.22}]
strip $x 18.31 19.4
up $x 17.5 metal2
foreach offset {-0.22 0.66 1.54} {
    listrip [expr {$nand2_x + $offset}] 16.7 17.06
    strip [expr {$nand2_x + $offset}] 19.795 20.3
}
rect li [expr {$nand2_x - 0.305}] 16.7 [expr {$nand2_x + 1.625}] 16.87
foreach offset {-0.66 0.22 1.1 1.98} {
    listrip [expr {$nand2_x + $offset}] 19.795 20.185
}
rect li [expr {$nand2_x - 0.745}] 20.015 [expr {$nand2_x + 2.065}] 20.185
strip [expr {$nand2_x + 1.1}] 16.6 17.06

# wen_n from the nand to the iso and wen gates
set x [expr {$iso_x + 3.74}]
rect metal2 [expr {$x - 0.1}] 13.1 [expr {$x + 0.1}] 17.6
rect metal2 [expr {$nand2_x + 0.12}] 17.4 [expr {$x + 0.1}] 17.6

# left tracks and the phi2, phi2_early and we lines
rect metal2 [expr {$we_x - 0.1}] 0 [expr {$we_x + 0.1}] 20.0
rect metal2 [expr {$web_x - 0.1}] 5.16 [expr {$web_x + 0.1}] 17.9
rect metal2 [expr {$delayed_x - 0.1}] 6.28 [expr {$delayed_x + 0.1}] 17.9
foreach {x y} [list $phi2_x 5.72 4.0 18.65] {
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] 19.3
    via2 $x 19.3
}
rect metal3 0 19.13 4.19 19.47
via2 $phi2_nand $strap_y
rect metal3 0 [expr {$strap_y - 0.15}] [expr {$phi2_nand + 0.19}] [expr {$strap_y + 0.15}]
rect metal2 [expr {$we_nand - 0.1}] $strap_y [expr {$we_nand + 0.1}] 20.0
foreach x [list $we_x $we_nand] {
    via2 $x 20.0
}
rect metal3 [expr {$we_x - 0.19}] 19.83 [expr {$we_nand + 0.19}] 20.17

# wells
# The wells stay 1.27 from the right edge, the well spacing to the column's own
# wells at these heights.
rect nwell 2.0 5.42 [expr {$width - 1.27}] 12.43
rect nwell 0.755 18.65 [expr {$width - 1.27}] 20.7

# supply rails, taps and the straps that join each supply's two rails
foreach y {0.35 9.5 16.6 20.3} {
    hstrip metal1 0 $width $y 0.34
}
foreach x {1.0 2.4 4.0 5.0 6.7 8.5} { tap p $x 0.35 }
foreach x {4.6 8.5} { tap p $x 16.6 }
foreach x {2.5 4.0 5.6 7.4} { tap n $x 9.5 }
tap n 4.4 20.3
set x [expr {$sae_left + 0.66}]
rect metal2 [expr {$x - 0.1}] 0.35 [expr {$x + 0.1}] 16.6
up $x 0.35 metal2
up $x 16.6 metal2
set x [expr {$width - 0.5}]
rect metal2 [expr {$x - 0.1}] 9.5 [expr {$x + 0.1}] 20.3
up $x 9.5 metal2
up $x 20.3 metal2

# ports
pin phi2 metal3 0 19.13 0.3 19.47
pin phi2_early metal3 0 [expr {$strap_y - 0.15}] 0.3 [expr {$strap_y + 0.15}]
pin we metal2 [expr {$we_x - 0.1}] 0 [expr {$we_x + 0.1}] 0.3
pin sae metal3 [expr {$width - 0.3}] 0.68 $width 1.02
pin iso metal3 [expr {$width - 0.3}] 8.68 $width 9.02
pin wen metal3 [expr {$width - 0.3}] 15.83 $width 16.17
pin vdd metal1 0 9.33 0.3 9.67
pin vss metal1 0 0.18 0.3 0.52
finish sense_timer
quit -noprompt
