# Wordline driver, one bitcell row tall: vss on the lower edge, vdd and the
# n-well on the upper edge, so that the assembly mirrors it in pairs.
source [file join [pwd] layout paint.tcl]

set height 2.2
set hvt_gap 0.43

begin wl_driver

# poly contact kept 0.27 tall, so that a gate line can pass between two of them
proc gate_contact {x y {li_x 0.085} {li_y 0.165}} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    square pc $x $y 0.17
    rect li [expr {$x - $li_x}] [expr {$y - $li_y}] [expr {$x + $li_x}] [expr {$y + $li_y}]
    square viali $x $y 0.17
    square metal1 $x $y 0.29
}

proc vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# nand3 pull-down stack, turned, from vss up to wl_n
set input_x 0.2
set stack_x [expr {$input_x + 0.32 + 1.0}]
set stack_left [expr {$stack_x - 1.0}]
set stack_right [expr {$stack_x + 1.0}]
fet nfet 2 0.15 $stack_x 0.5 1
fet nfet 2 0.15 $stack_x 0.94 1
fet nfet 2 0.15 $stack_x 1.38 1
rect metal1 $stack_left 0 $stack_right 0.3

# inputs: pa and phi2 contacted at the left end, pb at the right end
foreach y {0.5 1.38} {
    gate_contact $input_x $y
    hstrip poly $input_x $stack_left $y 0.15
}
set pb_x [expr {$stack_right + 0.3}]
gate_contact $pb_x 0.94
hstrip poly $stack_right $pb_x 0.94 0.15
foreach y {0.5 0.94 1.38} {
    via12 $input_x $y
}
via12 $pb_x 0.94

# pull-ups: pa and pb, then phi2 in two fingers, then the wordline pull-up in four
set pullup_top 1.965
set well_left [expr {$stack_right + 0.88}]
set pullup_pa [expr {$well_left + 0.18 + 0.365}]
set pullup_pb [expr {$pullup_pa + 0.44}]
fet pfet_hvt 1 0.15 $pullup_pa 1.29
fet pfet_hvt 1 0.15 $pullup_pb 1.29

proc join_sources {x1 x2 bottom top} {
    rect pdiff [expr {$x1 + 0.1}] $bottom [expr {$x2 - 0.1}] $top
    rect li [expr {$x1 - 0.085}] [expr {$bottom - 0.02}] [expr {$x2 + 0.085}] [expr {$top + 0.02}]
    rect metal1 [expr {$x1 - 0.115}] $bottom [expr {$x2 + 0.115}] 2.2
}

# the sources of pb and phi2 sit side by side, joined by diffusion, because
# the widths differ and a step in the diffusion must not meet a gate
set pullup_phi2 [expr {$pullup_pb + 0.82}]
set pullup_phi2b [expr {$pullup_phi2 + 0.44}]
fet pfet_hvt 1.13 0.15 $pullup_phi2 [expr {$pullup_top - 0.565}]
fet pfet_hvt 1.13 0.15 $pullup_phi2b [expr {$pullup_top - 0.565}]
join_sources [expr {$pullup_pb + 0.22}] [expr {$pullup_pb + 0.6}] 0.835 1.79

# the wordline pull-up keeps its distance from the high-threshold implant
# Its fingers alternate drain and vdd source from the left, so any even count
# stays wired.
set pullup_fingers 4
set fingers {}
for {set finger 0} {$finger < $pullup_fingers} {incr finger} {
    lappend fingers [expr {$pullup_phi2b + 0.465 + $hvt_gap + 0.49 * $finger}]
    fet pfet 1.13 0.2 [lindex $fingers end] [expr {$pullup_top - 0.565}]
}
join_sources [expr {$pullup_phi2b + 0.22}] [expr {[lindex $fingers 0] - 0.245}] 0.835 $pullup_top
set pullup_right [expr {[lindex $fingers end] + 0.39}]
set down_x [expr {$pullup_right + 0.18 + 0.34 + 0.365}]
set width [expr {$down_x + 0.365 + 0.3}]

# vdd sources up to the rail
set sources [list [expr {$pullup_pa - 0.22}]]
set drains {}
foreach {even odd} $fingers {
    lappend drains [expr {$even + 0.245}]
    lappend sources [expr {$odd + 0.245}]
}
foreach x $sources {
    vline metal1 $x 1.7 2.2 0.23
}
hstrip metal1 [expr {$pullup_pa - 0.335}] $pullup_right 2.2 0.18

# pull-up gates, contacted below the diffusion
set pad_y 0.47
set pa_pad [expr {$pullup_pa - 0.05}]
set pb_pad [expr {$pullup_pb + 0.1}]
set phi2_pad [expr {$pullup_phi2 + 0.22}]
foreach x [list $pa_pad $pb_pad $phi2_pad] {
    gate_contact $x $pad_y 0.165 0.085
}
vline poly $pullup_pa $pad_y 0.9 0.15
vline poly $pullup_pb $pad_y 0.9 0.15
rect poly [expr {$pullup_phi2 - 0.075}] [expr {$pad_y - 0.135}] [expr {$pullup_phi2b + 0.075}] 0.76

# wl_n onto the wordline pull-up and pull-down gates, through a bar under the vss rail
set wl_n_pad [expr {[lindex $fingers 1] + 0.245}]
foreach x $fingers {
    vline poly $x 0.11 0.8 0.2
}
rect poly [expr {[lindex $fingers 0] - 0.1}] 0.11 [expr {$down_x + 0.075}] 0.26
gate_contact $wl_n_pad $pad_y
rect poly [expr {$wl_n_pad - 0.165}] 0.11 [expr {$wl_n_pad + 0.165}] $pad_y

# wordline pull-down
fet nfet 1.5 0.15 $down_x 1.085
vline poly $down_x 0.11 0.4 0.15
vline metal1 [expr {$down_x - 0.22}] 0 0.5 0.23

# inputs and wl_n on metal2
set wl_n_y 1.77
foreach {x y} [list $pa_pad $pad_y $pb_pad $pad_y $phi2_pad $pad_y $wl_n_pad $pad_y] {
    via12 $x $y
}
hstrip metal2 $input_x $pa_pad 0.5 0.14
hstrip metal2 $input_x [expr {$pb_pad + 0.07}] 0.94 0.14
vline metal2 $pb_pad $pad_y 0.94 0.14
hstrip metal2 $input_x [expr {$phi2_pad + 0.07}] 1.38 0.14
vline metal2 $phi2_pad $pad_y 1.38 0.14
foreach x [list $stack_x [expr {$pullup_pa + 0.22}] $phi2_pad] {
    via12 $x $wl_n_y
}
hstrip metal2 $stack_x [expr {$wl_n_pad + 0.07}] $wl_n_y 0.14
vline metal2 $wl_n_pad $pad_y $wl_n_y 0.14

# wordline drains up to metal3 and out at the right edge
lappend drains [expr {$down_x + 0.22}]
foreach x $drains {
    up $x 1.2 metal3
}
hstrip metal3 [expr {[lindex $drains 0] - 0.19}] $width 1.2 0.34

# well, taps and rails
# The generated pull-ups carry their own well 0.31 um below the diffusion, too
# close to the well of the mirrored row below, so the well runs down to the
# lower edge as well and merges with that row's well. It steps aside there for
# the p-tap, and the pull-ups start to the right of that step.
set well_right [expr {$pullup_right + 0.18}]
rect nwell [expr {$stack_right + 0.34}] 0.635 $well_right 2.6
rect nwell $well_left 0 $well_right 0.635

# n-tap on the upper edge over the pa source, only 0.28 um tall so that it clears the pa and pb pull-ups
set well_tap [expr {$pullup_pa - 0.22}]
rect nsd [expr {$well_tap - 0.21}] [expr {$height - 0.14}] [expr {$well_tap + 0.21}] [expr {$height + 0.14}]
square nsc $well_tap $height 0.17
liup $well_tap $height
up $well_tap $height metal3
tap p [expr {$stack_right + 0.48}] 0
hstrip metal1 0 $width 0 0.34
hstrip metal3 0 $width $height 0.4

foreach {name y} {pa 0.5 pb 0.94 phi2 1.38} {
    pin $name metal1 [expr {$input_x - 0.145}] [expr {$y - 0.13}] [expr {$input_x + 0.145}] [expr {$y + 0.13}]
}
pin wl metal3 [expr {$width - 0.3}] 1.03 $width 1.37
pin vdd metal3 0 2.0 0.3 2.4
pin vss metal1 0 -0.17 0.3 0.17
finish wl_driver
quit -noprompt
