# The output latch under its column, with the set and reset halves mirrored
# about the centre line.
source [file join [pwd] layout paint.tcl]

set pitch 7.2
set height 5.63

begin out_latch

proc track {x1 x2 y} {
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

proc lidrop {x y} {
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    square viali $x $y 0.17
    square metal1 $x $y 0.29
}

proc lirun {x1 x2 y} {
    rect li [expr {min($x1, $x2)}] [expr {$y - 0.085}] [expr {max($x1, $x2)}] [expr {$y + 0.085}]
    lidrop $x2 $y
}

proc mirror {x} {
    global pitch
    return [expr {$pitch - $x}]
}

# rows and the three wiring levels between them
set p_top 2.16
set reset_y 2.48
set state_y 2.91
set state_n_y 3.34
set n_bottom 3.63
set n_top 4.63
set vss_y 5.11

# pfets, with sae and out or outb at the sides and the latch and q buffer in the middle
row pfet_hvt 1 0.15 0.91 [expr {$p_top - 0.5}] 2
row pfet_hvt 1 0.15 5.85 [expr {$p_top - 0.5}] 2
row pfet 1.5 0.2 2.375 [expr {$p_top - 0.75}] 6

# nfets, with the input stacks at the sides and the latch stacks and q pull-down inside
set n_y [expr {$n_bottom + 0.5}]
row nfet 1 0.15 0.91 $n_y 2
row nfet 1 0.15 2.4 $n_y 3
row nfet 1 0.15 4.36 $n_y 2
row nfet 1 0.15 5.85 $n_y 2

# gates between the rows
foreach x {0.91 1.35} {
    gateline $x $p_top $n_bottom
    gateline [mirror $x] $p_top $n_bottom
}
# The n and p gates of a net are up to 75 nm apart, and the poly that joins
# them stops where the gate stubs end, clear of the diffusion.
foreach {x1 x2} {2.275 2.475 2.765 2.965 3.205 3.455 4.235 4.435 4.725 4.925} {
    rect poly $x1 [expr {$p_top + 0.13}] $x2 [expr {$n_bottom - 0.13}]
}
rect poly 3.745 $p_top 3.945 [expr {$p_top + 0.25}]
# the q buffer's second finger and the latch gate join its first finger on poly
rect poly 3.255 [expr {$p_top + 0.1}] 4.435 [expr {$p_top + 0.25}]

# sae, outb and out
# The sae contacts sit 50 nm outward on their gates, clear of the outb and out contacts.
foreach {x via} {0.86 0.3} {
    gatecon $x $reset_y
    lirun $x $via $reset_y
    up $via $reset_y metal3
    gatecon [mirror $x] $reset_y
    lirun [mirror $x] [mirror $via] $reset_y
    up [mirror $via] $reset_y metal3
}
rect metal3 0 [expr {$reset_y - 0.17}] $pitch [expr {$reset_y + 0.17}]
foreach {x via} {1.35 0.765} {
    gatecon $x $state_y
    lirun $x $via $state_y
    up $via $state_y metal2
    rect metal2 [expr {$via - 0.1}] $state_y [expr {$via + 0.1}] $height
    gatecon [mirror $x] $state_y
    lirun [mirror $x] [mirror $via] $state_y
    up [mirror $via] $state_y metal2
    rect metal2 [expr {[mirror $via] - 0.1}] $state_y [expr {[mirror $via] + 0.1}] $height
}

# reset_n and set_n, drains to the far latch gate
strip 1.13 $p_top $reset_y
strip 1.57 $reset_y $n_bottom
track 1.015 2.0 $reset_y
lidrop 2.0 $reset_y
gatecon 2.375 $reset_y
rect li 2.0 [expr {$reset_y - 0.085}] 2.375 [expr {$reset_y + 0.085}]
strip [mirror 1.13] $p_top $reset_y
strip [mirror 1.57] $reset_y $n_bottom
track [mirror 2.0] [mirror 1.015] $reset_y
lidrop [mirror 2.0] $reset_y
gatecon [mirror 2.375] $reset_y
rect li [mirror 2.375] [expr {$reset_y - 0.085}] [mirror 2.0] [expr {$reset_y + 0.085}]

# cross-coupling
# State reaches the left latch gate on the middle level, and state_n the q
# buffer and the right latch gate on the upper level.
strip 4.58 $p_top $state_y
strip 5.02 $state_y $n_bottom
track 3.1 5.135 $state_y
liup 3.1 $state_y
gatecon 2.85 $state_y
rect li 2.85 [expr {$state_y - 0.085}] 3.1 [expr {$state_y + 0.085}]
strip 2.62 $p_top $state_n_y
strip 2.18 $state_n_y $n_bottom
track 2.065 3.33 $state_n_y
gatecon 3.33 $state_n_y
square viali 3.33 $state_n_y 0.17
square metal1 3.33 $state_n_y 0.29

# q down to the lower edge
up 3.5 $n_y metal2
up 3.6 [expr {$p_top - 0.75}] metal2
rect metal2 3.4 0 3.7 $n_y

# supplies
foreach x {0.69 1.57 5.63 6.51} {
    strip $x 0.35 [expr {$p_top - 1.0}]
}
foreach x {2.13 3.11 4.09 5.07} {
    strip $x 0.35 [expr {$p_top - 1.5}]
}
foreach x {0.69 3.06 4.14 6.51} {
    strip $x $n_top $vss_y
}
hstrip metal1 0 $pitch 0.35 0.34
hstrip metal1 0 $pitch $vss_y 0.34
rect nwell 0 0 $pitch [expr {$p_top + 0.33}]
# n-taps only under the shorter outer pfets, so that the latch pfets reach down to the rail
foreach x {1.13 6.07} { tap n $x 0.39 }
foreach x {0.9 2.6 3.6 4.6 6.3} { tap p $x $vss_y }

# ports
pin out metal2 6.335 [expr {$height - 0.2}] 6.535 $height
pin outb metal2 0.665 [expr {$height - 0.2}] 0.865 $height
pin sae metal3 0 [expr {$reset_y - 0.17}] 0.3 [expr {$reset_y + 0.17}]
pin q metal2 3.4 0 3.7 0.3
pin vdd metal1 0 0.18 0.3 0.52
pin vss metal1 0 [expr {$vss_y - 0.17}] 0.3 [expr {$vss_y + 0.17}]
finish out_latch
quit -noprompt
