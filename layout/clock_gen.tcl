# The clock generator: input buffer, the cross-coupled nor pair with its delay
# chains, the latch nor and the phase buffers, beside the column periphery, with
# the pchb driver at the right edge where its line starts.
source [file join [pwd] layout paint.tcl]

set width 10.0
set height 21.4

begin clock_gen

proc bar {x1 x2 y} {
    rect metal1 [expr {min($x1, $x2) - 0.115}] [expr {$y - 0.115}] [expr {max($x1, $x2) + 0.115}] [expr {$y + 0.115}]
}

proc polybar {x1 x2 y} {
    rect poly [expr {min($x1, $x2) - 0.075}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.075}] [expr {$y + 0.1}]
}

proc m2line {x y1 y2} {
    rect metal2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

proc m2bar {x1 x2 y} {
    rect metal2 [expr {min($x1, $x2) - 0.1}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.1}] [expr {$y + 0.1}]
}

proc m3bar {x1 x2 y} {
    rect metal3 [expr {min($x1, $x2) - 0.19}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.19}] [expr {$y + 0.15}]
}

# metal2 to metal3 alone, where the metal1 below belongs to another net
proc via23 {x y} {
    square metal2 $x $y 0.38
    square via2 $x $y 0.28
    square metal3 $x $y 0.38
}

# phase buffers, between the vdd rail and the upper vss rail
# Each input is contacted in the gap between the rows, on the source side of its gate.
set p_bottom 9.85
set n_top 16.25
set p_bar 13.15
set input_y 13.75
set clk_y 14.35
set n_bar 14.95

proc buffer {x wn wp} {
    global p_bottom n_top
    fet pfet_hvt $wp 0.15 $x [expr {$p_bottom + $wp / 2.0}]
    fet nfet $wn 0.15 $x [expr {$n_top - $wn / 2.0}]
    gateline $x [expr {$p_bottom + $wp}] [expr {$n_top - $wn}]
}

# phi1 driver, phi1b inverter and clk inverter
set phi1_x 1.44
set phi1b_x 2.44
set clkb_x 3.44
# The clkb pull-down is 1.5 wide, so that it clears the clk contact above it.
foreach {x wn side} [list $phi1_x 2 1 $phi1b_x 1 -1 $clkb_x 1.5 1] {
    buffer $x $wn 3
    set drain [expr {$x + $side * 0.22}]
    set source [expr {$x - $side * 0.22}]
    strip $drain [expr {$p_bottom + 3}] [expr {$n_top - $wn}]
    strip $source 9.5 $p_bottom
    strip $source $n_top 16.6
}
polycon [expr {$phi1_x - 0.22}] $input_y
polycon [expr {$phi1b_x + 0.22}] $input_y
polycon [expr {$clkb_x - 0.22}] $clk_y

# shared strip: clkd driver (2 fingers), phi2 driver (4) and pchb driver (6)
set strip_x 4.22
row pfet_hvt 3 0.15 [expr {$strip_x + 0.22}] [expr {$p_bottom + 1.5}] 12
row nfet 1 0.15 [expr {$strip_x + 0.22}] [expr {$n_top - 0.5}] 12
for {set i 0} {$i < 12} {incr i} {
    gateline [expr {$strip_x + 0.22 + 0.44 * $i}] 12.85 15.25
}
for {set k 0} {$k <= 12} {incr k 2} {
    set x [expr {$strip_x + 0.44 * $k}]
    strip $x 9.5 $p_bottom
    strip $x $n_top 16.6
}
polycon $strip_x $input_y
polybar [expr {$strip_x + 0.22}] [expr {$strip_x + 0.66}] $input_y
polybar [expr {$strip_x + 1.1}] [expr {$strip_x + 2.42}] $input_y
polycon [expr {$strip_x + 1.76}] $input_y
polybar [expr {$strip_x + 2.86}] [expr {$strip_x + 5.06}] $input_y
polycon [expr {$strip_x + 3.52}] $input_y

# drains of each driver joined above and below the gate contacts
set clkd_x [expr {$strip_x + 0.44}]
strip $clkd_x 12.85 15.25
foreach {first last} {3 5 7 11} {
    set x1 [expr {$strip_x + 0.44 * $first}]
    set x2 [expr {$strip_x + 0.44 * $last}]
    for {set k $first} {$k <= $last} {incr k 2} {
        set x [expr {$strip_x + 0.44 * $k}]
        strip $x 12.85 $p_bar
        strip $x $n_bar 15.25
    }
    bar $x1 $x2 $p_bar
    bar $x1 $x2 $n_bar
    strip $x2 $p_bar $n_bar
}
set phi2_x [expr {$strip_x + 0.44 * 5}]
set pchb_x [expr {$strip_x + 0.44 * 11}]

# nor pair, mirrored about the centre line of the delay chains
# The output column of each nor faces the centre line, and its line rises beside
# it to the first stage of its delay chain.
set centre 4.05
set n_bottom 0.75
set p_top 9.1

proc nor {side wa wb} {
    global centre n_bottom p_top
    set out [expr {$centre + $side * 0.68}]
    set b [expr {$centre + $side * 0.9}]
    set ap [expr {$centre + $side * 1.34}]
    set an [expr {$centre + $side * 1.9}]
    row pfet 3 0.15 [expr {min($b, $ap)}] [expr {$p_top - 1.5}] 2
    fet nfet $wb 0.15 $b [expr {$n_bottom + $wb / 2.0}]
    fet nfet $wa 0.15 $an [expr {$n_bottom + $wa / 2.0}]

    # b straight through, a jogs out to its pull-down
    gateline $b [expr {$n_bottom + $wb}] 6.1
    gateline $ap 4.425 6.1
    rect poly [expr {min($ap, $an) - 0.075}] 4.425 [expr {max($ap, $an) + 0.075}] 4.575
    gateline $an [expr {$n_bottom + $wa}] 4.575
    set stub [expr {$centre + $side * 1.4}]
    rect poly [expr {min($b, $stub)}] 3.125 [expr {max($b, $stub)}] 3.275
    polycon $stub 3.2
    polycon $an 3.9

    # output
    strip $out [expr {$n_bottom + $wb}] 6.1
    set out_a [expr {$an - $side * 0.22}]
    strip $out_a [expr {$n_bottom + $wa}] 2.4
    bar $out $out_a 2.4

    # supplies
    foreach u {1.12 2.12} {
        strip [expr {$centre + $side * $u}] 0.35 $n_bottom
    }
    strip [expr {$centre + $side * 1.56}] $p_top 9.5
}
nor -1 1.6 1
nor 1 1 1

# phi2 buffer input stage, drain on the right
set phi2b_x 6.95
fet pfet_hvt 3.9 0.15 $phi2b_x [expr {$p_top - 1.95}]
fet nfet 3 0.15 $phi2b_x [expr {$n_bottom + 1.5}]
gateline $phi2b_x 3.75 5.2
polycon [expr {$phi2b_x - 0.22}] 4.2
strip [expr {$phi2b_x + 0.22}] 3.75 5.2
strip [expr {$phi2b_x - 0.22}] 0.35 $n_bottom
strip [expr {$phi2b_x - 0.22}] $p_top 9.5

# latch nor: clkd pull-ups on the outer fingers at vdd, phi1b pull-ups in the
# middle at the latch, n12 joined on local interconnect below the fingers
set latch_x 7.85
row pfet 3 0.15 [expr {$latch_x + 0.22}] [expr {$p_top - 1.5}] 4
fet nfet 1.5 0.15 [expr {$latch_x + 0.1}] [expr {$n_bottom + 0.75}]
row nfet 2 0.15 [expr {$latch_x + 1.1}] [expr {$n_bottom + 1.0}] 2
set a1 [expr {$latch_x + 0.22}]
set b1 [expr {$latch_x + 0.66}]
set b2 [expr {$latch_x + 1.1}]
set a2 [expr {$latch_x + 1.54}]
set nb [expr {$latch_x + 0.1}]
set a1_pad [expr {$a1 - 0.02}]
gateline $a1 5.2 6.1
polycon $a1_pad 5.3
polybar $b1 $b2 5.85
gateline $b1 4.425 6.1
gateline $b2 5.75 6.1
rect poly [expr {$nb - 0.075}] 4.425 [expr {$b1 + 0.075}] 4.575
gateline $nb 2.25 4.575
polycon $nb 3.6
gateline $a2 2.88 6.1
polybar $b2 $a2 2.98
polycon $a2 5.2
set latch_out [expr {$latch_x + 0.88}]
strip $latch_out 3.1 6.1
strip [expr {$latch_x + 0.32}] 2.25 3.1
bar [expr {$latch_x + 0.32}] [expr {$latch_x + 1.32}] 3.1
strip [expr {$latch_x + 1.32}] 2.75 3.1
foreach x [list [expr {$latch_x + 0.44}] [expr {$latch_x + 1.32}]] {
    rect li [expr {$x - 0.085}] 5.665 [expr {$x + 0.085}] 6.1
}
rect li [expr {$latch_x + 0.355}] 5.665 [expr {$latch_x + 1.405}] 5.835
foreach u {-0.12 0.88 1.76} {
    strip [expr {$latch_x + $u}] 0.35 $n_bottom
}
foreach u {0 1.76} {
    strip [expr {$latch_x + $u}] $p_top 9.5
}

# delay chains, between the upper vss and vdd rails, mirrored about the centre
# line: the phi1 chain runs left from it and the phi2 chain right
# Each stage takes its input on the source side and hands its drain on to the
# next stage in the gap between the rows.
set chain_n_top 17.6
set chain_p_bottom 18.45
set link_y 18.02

proc stage {x side wn wp {l 0.15}} {
    global chain_n_top chain_p_bottom link_y
    fet pfet_hvt $wp 0.15 $x [expr {$chain_p_bottom + $wp / 2.0}]
    fet nfet $wn $l $x [expr {$chain_n_top - $wn / 2.0}]
    gateline $x $chain_n_top $chain_p_bottom
    set source [expr {$x - $side * 0.22}]
    set drain [expr {$x + $side * 0.22}]
    set n_offset [expr {$l > 0.5 ? ($l - 0.15) / 2.0 : 0}]
    set n_source [expr {$source - $side * $n_offset}]
    set n_drain [expr {$drain + $side * $n_offset}]
    # a long pull-down is contacted beside its gate, so its poly is widened up to the contact
    if {$n_offset > 0} {
        rect poly [expr {min($source - $side * 0.165, $x + $side * 0.075)}] 17.7 \
            [expr {max($source - $side * 0.165, $x + $side * 0.075)}] 17.9
    }
    polycon $source $link_y
    strip $source [expr {$chain_p_bottom + $wp}] 20.3
    strip $n_source [expr {$chain_n_top - $wn}] 16.6
    strip $drain $link_y $chain_p_bottom
    strip $n_drain $chain_n_top $link_y
    bar $drain $n_drain $link_y
    return $drain
}

set previous ""
foreach x {3.55 2.55} wn {0.5 0.65} wp {1.5 1} {
    if {$previous ne ""} { bar $previous [expr {$x + 0.22}] $link_y }
    set previous [stage $x -1 $wn $wp]
}
set phi1_delayed_x $previous
set previous ""
foreach x {4.55 5.975 7.4 8.825} wn {0.5 0.42 0.5 0.42} l {0.15 1 0.15 1} {
    if {$previous ne ""} { bar $previous [expr {$x - 0.22}] $link_y }
    set previous [stage $x 1 $wn 1 $l]
}
set phi2_delayed_x $previous

# clk from the bottom edge to the input inverter
set clk_track 0.65
set clk_pad [expr {$clkb_x - 0.22}]
m2line $clk_track 0 $clk_y
via23 $clk_track $clk_y
m3bar $clk_track $clk_pad $clk_y
up $clk_pad $clk_y metal3

# clkb to the clkd driver and down to the phi2 nor
set clkb_track 3.94
bar [expr {$clkb_x + 0.22}] $strip_x $input_y
rect metal1 [expr {$clkb_x + 0.105}] 13.59 [expr {$strip_x + 0.145}] 13.91
up $clkb_track $input_y metal2
m2line $clkb_track 3.9 $input_y
via23 $clkb_track 3.9
m3bar $clkb_track [expr {$centre + 1.9}] 3.9
up [expr {$centre + 1.9}] 3.9 metal3

# clkd down to the phi1 nor and the latch nor
set clkd_track [expr {$strip_x + 1.32}]
set nor1_a [expr {$centre - 1.9}]
bar $clkd_x $clkd_track $clk_y
up $clkd_track $clk_y metal2
m2line $clkd_track 5.2 $clk_y
via23 $clkd_track 5.2
m3bar $nor1_a $a2 5.2
up $nor1_a 3.9 metal2
m2line $nor1_a 3.9 5.2
via23 $nor1_a 5.2
up $a1_pad 5.3 metal3
up $a2 5.2 metal3

# phi1_raw up to the phi1b inverter and the phi1 chain
set phi1_raw [expr {$centre - 0.68}]
set phi1_raw_track [expr {$phi1b_x + 0.22}]
set chain1_in [expr {$centre - 0.28}]
up $phi1_raw 5.85 metal2
m2line $phi1_raw 5.85 9.2
m2bar $phi1_raw $phi1_raw_track 9.2
m2line $phi1_raw_track 9.2 17.0
up $phi1_raw_track $input_y metal2
m2bar $phi1_raw_track $chain1_in 17.0
m2line $chain1_in 17.0 $link_y
up $chain1_in $link_y metal2

# phi2_early up to the phi2 chain, across to the phi2 buffer input, and out
# to the write enable of the sense timer at the right edge
set phi2_early [expr {$centre + 0.68}]
set chain2_in [expr {$centre + 0.28}]
set phi2b_in [expr {$phi2b_x - 0.22}]
set phi2_early_track [expr {$phi2_early - 0.13}]
set phi2_early_y 18.635
up $phi2_early 5.85 metal3
m2line $phi2_early_track 5.85 17.0
m2bar $phi2_early_track $chain2_in 17.0
m2line $chain2_in 17.0 $phi2_early_y
up $chain2_in $link_y metal2
via23 $chain2_in $phi2_early_y
rect metal3 [expr {$chain2_in - 0.19}] [expr {$phi2_early_y - 0.15}] $width [expr {$phi2_early_y + 0.15}]
m3bar $phi2_early $phi2b_in 5.85
via23 $phi2b_in 5.85
m2line $phi2b_in 4.2 5.85
up $phi2b_in 4.2 metal2

# phi2b up to the phi2 driver
set phi2b_track [expr {$strip_x + 1.76}]
up [expr {$phi2b_x + 0.22}] 6.6 metal3
m3bar $phi2b_track [expr {$phi2b_x + 0.22}] 6.6
via23 $phi2b_track 6.6
m2line $phi2b_track 6.6 $input_y
up $phi2b_track $input_y metal2

# phi1b to the phi1 driver on local interconnect, under its drain, and down to
# the latch nor
set phi1b_y 15.05
set phi1b_track 8.5
set phi1b_drain [expr {$phi1b_x - 0.22}]
set phi1b_li 13.2
rect li [expr {$phi1b_drain - 0.085}] 12.85 [expr {$phi1b_drain + 0.085}] $phi1b_li
liup $phi1b_drain $phi1b_li
rect li [expr {$phi1_x - 0.305}] [expr {$phi1b_li - 0.085}] $phi1b_drain [expr {$phi1b_li + 0.085}]
rect li [expr {$phi1_x - 0.305}] [expr {$phi1b_li - 0.085}] [expr {$phi1_x - 0.135}] $input_y
up $phi1b_drain $phi1b_y metal3
m3bar $phi1b_drain $phi1b_track $phi1b_y
via23 $phi1b_track $phi1b_y
m2line $phi1b_track 3.6 $phi1b_y
via23 $phi1b_track 3.6
rect metal3 [expr {$nb - 0.19}] 3.41 [expr {$phi1b_track + 0.19}] 3.79
up $nb 3.6 metal3

# phi1 across to the pchb driver
set phi1_y $p_bar
set phi1_drain [expr {$phi1_x + 0.22}]
set pchb_in [expr {$strip_x + 3.52}]
up $phi1_drain $phi1_y metal3
m3bar $phi1_drain $pchb_in $phi1_y
via23 $pchb_in $phi1_y
m2line $pchb_in $phi1_y $input_y
up $pchb_in $input_y metal2

# delayed phases back to the far nor of the pair
set nor1_b [expr {$centre - 1.4}]
set nor2_b [expr {$centre + 1.4}]
up $phi1_delayed_x 19.0 metal2
m2bar $phi1_delayed_x 1.1 19.0
m2line 1.1 2.55 19.0
via23 1.1 2.55
m3bar 1.1 $nor2_b 2.55
via23 $nor2_b 2.55
m2line $nor2_b 2.55 3.2
up $nor2_b 3.2 metal2

set phi2_delayed_track 9.8
up $phi2_delayed_x 18.6 metal2
m2bar $phi2_delayed_x $phi2_delayed_track 18.6
m2line $phi2_delayed_track 7.3 18.6
via23 $phi2_delayed_track 7.3
m3bar $nor1_b $phi2_delayed_track 7.3
via23 $nor1_b 7.3
m2line $nor1_b 3.2 7.3
up $nor1_b 3.2 metal2

# phi2 up to the top edge and across to the right edge
up $phi2_x $clk_y metal2
m2line $phi2_x $clk_y $height
via23 $phi2_x 19.3
rect metal3 [expr {$phi2_x - 0.19}] 19.13 $width 19.47

# pchb out on metal3 at the right edge
up $pchb_x $clk_y metal2
m2line $pchb_x $clk_y 17.25
via23 $pchb_x 17.25
rect metal3 [expr {$pchb_x - 0.19}] 17.08 $width 17.42

# latch down to the bottom edge
up $latch_out 3.1 metal2
m2line $latch_out 0 3.1

# wells
rect nwell 0 5.02 $width 13.2
rect nwell 0 18.1 9.45 20.8

# supply rails
foreach y {0.35 9.5 16.6 20.3} {
    hstrip metal1 0 $width $y 0.34
}

# taps
foreach y {0.35 16.6} { tap p 0.4 $y }
foreach y {9.5 20.3} { tap n 0.4 $y }
tap n $centre 7.5
strip $centre 7.5 9.5

# straps joining each supply's two rails
m2line 0.2 0.35 16.6
foreach y {0.35 16.6} { up 0.2 $y metal2 }
set vdd_strap [expr {$strip_x + 0.88}]
m2line $vdd_strap 9.5 20.3
foreach y {9.5 20.3} { up $vdd_strap $y metal2 }

# ports
pin clk metal2 [expr {$clk_track - 0.1}] 0 [expr {$clk_track + 0.1}] 0.3
pin latch metal2 [expr {$latch_out - 0.1}] 0 [expr {$latch_out + 0.1}] 0.3
pin phi1 metal3 2.5 [expr {$phi1_y - 0.15}] 3.0 [expr {$phi1_y + 0.15}]
pin phi2 metal3 [expr {$width - 0.3}] 19.13 $width 19.47
pin phi2_early metal3 [expr {$width - 0.3}] [expr {$phi2_early_y - 0.15}] $width [expr {$phi2_early_y + 0.15}]
pin pchb metal3 [expr {$width - 0.3}] 17.08 $width 17.42
pin vdd metal1 0 9.33 0.3 9.67
pin vss metal1 0 0.18 0.3 0.52

finish clock_gen
quit -noprompt
