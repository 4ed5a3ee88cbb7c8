# Two-bit predecoder for the bottom-left corner. The address lines run on
# metal2 below the vss rail, and the four nand2 and inverter units share one
# pull-up diffusion.
source [file join [pwd] layout paint.tcl]

begin predecoder

set shift 2.8
set origin_x $shift

# rows of the address lines, top down
# a0 and a0_n are kept a row apart, because they switch against each other
set row(a0_n) 1.74
set row(a1_n) 1.26
set row(a0) 0.78
set row(a1) 0.3
set vss_y 2.2
set vdd_y 5.97
set n_bottom 2.51
set p_bottom 4.16
set run_y 3.785

# poly contact kept 0.27 tall, for the rows of address lines
proc row_contact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    square pc $x $y 0.17
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    square viali $x $y 0.17
    square metal1 $x $y 0.29
    square via1 $x $y 0.26
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc track {name x1 x2} {
    global row
    rect metal2 $x1 [expr {$row($name) - 0.07}] $x2 [expr {$row($name) + 0.07}]
}

# one nand2 and its output inverter, drawn from x
# nmos: pn | A | stack | B | vss | G | p, pmos: vdd | A | pn | B | vdd | G | p | G | vdd
proc unit {x input_a input_b} {
    global row n_bottom p_bottom run_y vss_y vdd_y
    set n_y [expr {$n_bottom + 0.5}]
    set p_y [expr {$p_bottom + 0.75}]
    foreach rel {0.05 0.49 0.93} {
        fet nfet 1 0.15 [expr {$x + $rel}] $n_y
    }
    foreach rel {0 0.49 0.98 1.47} {
        fet pfet 1.5 0.2 [expr {$x + $rel}] $p_y
    }

    # gates across the gap, the nmos pitch being 50 nm short of the pmos pitch
    foreach {n p} {0.05 0 0.49 0.49 0.93 0.98} {
        rect poly [expr {$x + $n - 0.075}] 3.6 [expr {$x + $n + 0.075}] 4.05
        rect poly [expr {$x + $p - 0.1}] 3.6 [expr {$x + $p + 0.1}] 4.1
    }
    rect poly [expr {$x + 1.37}] [expr {$run_y - 0.075}] [expr {$x + 1.57}] 4.1

    # inverter gate, contacted on local interconnect only, from pn
    set gate_x [expr {$x + 0.935}]
    rect poly [expr {$gate_x - 0.135}] [expr {$run_y - 0.165}] [expr {$gate_x + 0.135}] [expr {$run_y + 0.165}]
    rect poly $gate_x [expr {$run_y - 0.075}] [expr {$x + 1.57}] [expr {$run_y + 0.075}]
    square pc $gate_x $run_y 0.17
    rect li [expr {$x - 0.255}] [expr {$run_y - 0.085}] [expr {$gate_x + 0.165}] [expr {$run_y + 0.085}]
    rect li [expr {$x - 0.255}] 3.45 [expr {$x - 0.085}] [expr {$run_y + 0.085}]
    rect li [expr {$x + 0.16}] [expr {$run_y - 0.085}] [expr {$x + 0.33}] [expr {$p_bottom + 0.1}]

    # output
    rect metal1 [expr {$x + 1.11}] 3.4 [expr {$x + 1.265}] [expr {$p_bottom + 0.2}]

    # supplies
    rect metal1 [expr {$x + 0.595}] $vss_y [expr {$x + 0.825}] [expr {$n_bottom + 0.1}]
    foreach rel {-0.245 0.735 1.715} {
        rect metal1 [expr {$x + $rel - 0.115}] [expr {$p_bottom + 1.4}] [expr {$x + $rel + 0.115}] $vdd_y
    }

    # address contacts, pulled 50 nm apart
    rect poly [expr {$x - 0.025}] $row($input_a) [expr {$x + 0.125}] 2.45
    rect poly [expr {$x + 0.415}] $row($input_b) [expr {$x + 0.565}] 2.45
    row_contact $x $row($input_a)
    row_contact [expr {$x + 0.54}] $row($input_b)
}

# input inverters, sharing their vdd source
set left -1.785
foreach {rel prel name pull} {0.27 0.245 a1 0 0.71 0.735 a0 0.05} {
    set xn [expr {$left + $rel}]
    set xp [expr {$left + $prel}]
    fet nfet 0.5 0.15 $xn [expr {$n_bottom + 0.25}]
    fet pfet 1.5 0.2 $xp [expr {$p_bottom + 0.75}]
    rect poly [expr {$xn - 0.075}] 2.9 [expr {$xn + 0.075}] 4.05
    rect poly [expr {$xp - 0.1}] 3.6 [expr {$xp + 0.1}] 4.1
    rect poly [expr {$xn - 0.075}] $row($name) [expr {$xn + 0.075}] 2.45
    row_contact [expr {$xn + $pull}] $row($name)
}
foreach {nx px name} [list [expr {$left + 0.05}] $left a1_n [expr {$left + 0.93}] [expr {$left + 0.98}] a0_n] {
    rect metal1 [expr {min($nx, $px) - 0.115 + 0.05}] [expr {$n_bottom + 0.3}] [expr {max($nx, $px) + 0.115 - 0.05}] [expr {$p_bottom + 0.2}]
    via12 $nx [expr {$n_bottom + 0.25}]
    rect metal2 [expr {$nx - 0.07}] [expr {$row($name) - 0.07}] [expr {$nx + 0.07}] [expr {$n_bottom + 0.25}]
}
rect metal1 [expr {$left + 0.375}] $vss_y [expr {$left + 0.605}] [expr {$n_bottom + 0.1}]
rect metal1 [expr {$left + 0.375}] [expr {$p_bottom + 1.4}] [expr {$left + 0.605}] $vdd_y

# units: p0 = a0_n a1_n, p1 = a0 a1_n, p2 = a0_n a1, p3 = a0 a1
set pitch 1.96
unit 0 a0_n a1_n
unit $pitch a0 a1_n
unit [expr {2 * $pitch}] a0_n a1
unit [expr {3 * $pitch}] a0 a1

# address lines
track a0_n [expr {$left + 0.86}] [expr {2 * $pitch}]
track a0 [expr {$left + 0.76}] [expr {3 * $pitch}]
track a1_n [expr {$left - 0.02}] [expr {$pitch + 0.54}]
track a1 [expr {$left + 0.27}] [expr {3 * $pitch + 0.54}]

# rails, taps and well
set cell_left [expr {-$shift}]
set cell_right 8.61
hstrip metal1 $cell_left $cell_right $vss_y 0.34
hstrip metal1 $cell_left $cell_right $vdd_y 0.34
foreach x {-2.36 7.655} { tap p $x $vss_y }
foreach x {-2.41 8.22} { tap n $x $vdd_y }
rect nwell $cell_left 3.85 $cell_right 6.4

set origin_x 0.0
foreach {name index} {p0 0 p1 1 p2 2 p3 3} {
    set x [expr {$shift + $index * $pitch + 1.1875}]
    pin $name metal1 [expr {$x - 0.07}] 3.6 [expr {$x + 0.07}] 4.0
}
pin a0 metal2 [expr {$shift - 1.185}] [expr {$row(a0) - 0.07}] [expr {$shift - 0.865}] [expr {$row(a0) + 0.07}]
pin a1 metal2 [expr {$shift - 1.675}] [expr {$row(a1) - 0.07}] [expr {$shift - 1.355}] [expr {$row(a1) + 0.07}]
pin vss metal1 0 [expr {$vss_y - 0.17}] 0.3 [expr {$vss_y + 0.17}]
pin vdd metal1 0 [expr {$vdd_y - 0.17}] 0.3 [expr {$vdd_y + 0.17}]
finish predecoder
quit -noprompt
