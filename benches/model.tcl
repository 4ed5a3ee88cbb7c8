#!/usr/bin/env tclsh
# usage: tclsh benches/model.tcl, as a sign-off command bench from the project's root

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set root [pwd]
set run $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set stdcells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
if {![file readable $stdcells]} {
    fail "no standard-cell netlist at $stdcells"
}

proc slurp {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

proc emit {path lines} {
    set file [open $path w]
    fconfigure $file -translation lf
    puts $file [join $lines \n]
    close $file
}

# Project decks are inlined. Leaf cells and the column come from the sign-off
# netlist, so their includes are dropped, and the column is the extracted one.
proc expand {path} {
    if {![file readable $path]} {
        fail "can't read $path"
    }
    set lines {}
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> target]} {
            set target [file normalize [file join [file dirname $path] $target]]
            if {[string match */build/xschem/* $target] || [file tail $target] eq "column.spice"} {
                continue
            }
            lappend lines {*}[expand $target]
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# figures printed as "name = number" in a log
proc figures {path names} {
    set found [dict create]
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "[file tail $path] printed no $name"
        }
    }
    return $found
}

proc simulate {name source names {parameters {}} {header ""}} {
    global run stdcells env
    if {$header eq ""} {
        set header $env(SIGNOFF_HEADER)
    }
    set body [expand $source]
    # The sign-off netlist comes before the kit's cells, so that its extracted
    # input latch is simulated and ngspice ignores the kit's netlist of it.
    set lines [list [lindex $body 0] \
        ".include $header" ".include $env(SIGNOFF_NETLIST)" ".include $stdcells"]
    foreach {parameter value} $parameters {
        lappend lines ".param $parameter=$value"
    }
    lappend lines {*}[lrange $body 1 end]
    emit [file join $run $name.sp] $lines
    # in the run folder, where a deck's own files (the read's waveforms) belong
    set here [pwd]
    cd $run
    set failed [catch {exec ngspice -b [file join $run $name.sp] -o [file join $run $name.log] 2>@1} message]
    cd $here
    if {$failed} {
        fail "ngspice $name: $message"
    }
    return [figures [file join $run $name.log] $names]
}

# Wiring of one drawn column on each line that crosses the array, summed from
# its extracted capacitors, for the 15 columns that the timing run leaves out
set wiring [dict create wl5 0.0 pchb 0.0 wen 0.0 iso 0.0 sae 0.0]
set inside 0
foreach line [split [slurp $env(SIGNOFF_NETLIST)] \n] {
    if {[regexp -nocase {^\.subckt\s+column\s} $line]} {
        set inside 1
    } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
        set inside 0
    } elseif {$inside && [regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]} {
        if {![string is double -strict $value]} {
            fail "unreadable capacitor in the column: $line"
        }
        foreach net [list $first $second] {
            if {[dict exists $wiring $net]} {
                dict set wiring $net [expr {[dict get $wiring $net] + $value}]
            }
        }
    }
}
if {[dict get $wiring wl5] <= 0.0} {
    fail "no extracted wiring on wl5 in the column of $env(SIGNOFF_NETLIST)"
}
set columns {}
dict for {net value} $wiring {
    lappend columns [expr {$net eq "wl5" ? "columns_wl" : "columns_$net"}] [expr {15 * $value}]
}

# block runs
set timing [simulate timing [file join $root benches model_timing.sp] \
    {t_clk_phi2_ns t_phi2_wl_ns t_phi2_sae_ns tau_ns sae_q_ns split_mv} $columns]
set offset [simulate offset [file join $root benches sense_offset.sp] {offset_mv}]

# Offset budget at this corner, from 20 mismatch samples of the offset deck.
# The seeds are the bench's own, apart from the 30 of the sense_offset row.
# Ten samples put the sigma at tt at 2.96 mV against the row's 5.69 mV.
set seeds {}
for {set seed 101} {$seed <= 120} {incr seed} {
    lappend seeds $seed
}
set header_text [slurp $env(SIGNOFF_HEADER)]
if {![regexp {MC_MM_SWITCH=0} $header_text] || ![regexp {seed=[0-9]+} $header_text]} {
    fail "no mismatch switch or seed to set in $env(SIGNOFF_HEADER)"
}
set samples {}
foreach seed $seeds {
    set text [regsub {MC_MM_SWITCH=0} $header_text {MC_MM_SWITCH=1}]
    set text [regsub {seed=[0-9]+} $text "seed=$seed"]
    set header [file join $run header_seed$seed.spice]
    emit $header [list $text]
    set sample [simulate offset_seed$seed [file join $root benches sense_offset.sp] {offset_mv} {} $header]
    lappend samples [expr {[dict get $sample offset_mv] / 1000.0}]
}
set count [llength $samples]
set mean [expr {[tcl::mathop::+ {*}$samples] / $count}]
set squares 0.0
foreach sample $samples {
    set squares [expr {$squares + ($sample - $mean) ** 2}]
}
set sigma [expr {sqrt($squares / ($count - 1))}]

# six sigma of the offset and 30 mV of kickback, leakage and precharge imbalance
set budget_v [expr {abs($mean) + 6.0 * $sigma + 0.030}]

# The drawn column's split at SAE gives the bitline slope over the window from
# wordline to SAE. The output delay is its SAE-to-Q delay less the
# regeneration that the model adds back for that split. The block run's
# latch has the nominal offset, so the delay is calibrated with that offset,
# and the model then resolves its read against the budget.
set window [expr {[dict get $timing t_phi2_sae_ns] - [dict get $timing t_phi2_wl_ns]}]
if {$window <= 0} {
    fail "SAE rises [format %.3f [expr {-$window}]] ns ahead of the wordline"
}
set split_v [expr {[dict get $timing split_mv] / 1000.0}]
set offset_v [expr {abs([dict get $offset offset_mv]) / 1000.0}]
set tau [dict get $timing tau_ns]
if {$split_v <= $offset_v} {
    fail "the drawn column's split of [dict get $timing split_mv] mV does not exceed the offset"
}
set regeneration [expr {max(0.0, $tau * log($vdd / 2.0 / ($split_v - $offset_v)))}]
set t_out [expr {[dict get $timing sae_q_ns] - $regeneration}]

# parameter file
set parameters [list \
    supply_v $vdd \
    t_clk_phi2_ns [dict get $timing t_clk_phi2_ns] \
    t_phi2_wl_ns [dict get $timing t_phi2_wl_ns] \
    t_phi2_sae_ns [dict get $timing t_phi2_sae_ns] \
    slope_v_per_ns [expr {$split_v / $window}] \
    tau_ns $tau \
    offset_budget_v $budget_v \
    t_out_ns $t_out]
set lines [list "# model parameters at $env(SIGNOFF_CORNER), from the block runs of the model bench"]
foreach {name value} $parameters {
    lappend lines "$name $value"
}
set parameter_file [file join $run sram16x16.params]
emit $parameter_file $lines

# model read in Icarus
set testbench [file join $run read_tb.vvp]
if {[catch {exec iverilog -g2012 -o $testbench \
        [file join $root model sram16x16.sv] [file join $root model read_tb.sv] 2>@1} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $testbench +sram_parameters=$parameter_file > [file join $run model_read.log] 2>@1} message]} {
    fail "vvp: $message"
}
set model [figures [file join $run model_read.log] {access_ns split_mv errors}]
if {[dict get $model errors] != 0} {
    fail "the model read [dict get $model errors] wrong words"
}

# the same read on the transistors
set transistors [simulate read [file join $root benches read.sp] {access_ns split_mv errors}]

set model_access [dict get $model access_ns]
set transistor_access [dict get $transistors access_ns]
foreach {name value} $parameters {
    puts "$name = $value"
}
puts "offset_mean_mv = [format %.3f [expr {1000.0 * $mean}]]"
puts "offset_sigma_mv = [format %.3f [expr {1000.0 * $sigma}]]"
puts "offset_budget_mv = [format %.2f [expr {1000.0 * $budget_v}]]"
puts "access_ns = $model_access"
puts "split_mv = [dict get $model split_mv]"
puts "transistor_access_ns = $transistor_access"
puts "transistor_split_mv = [dict get $transistors split_mv]"
puts "transistor_errors = [dict get $transistors errors]"
puts "access_error_pct = [format %.2f [expr {100.0 * abs($model_access - $transistor_access) / $transistor_access}]]"
