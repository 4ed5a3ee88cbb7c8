#!/usr/bin/env tclsh
# usage: tclsh tb/run.tcl bench|reset

set benches {
    bench {top march_bist_tb figure failures}
    reset {top march_bist_reset_tb figure unknown_outputs}
}

if {[llength $argv] != 1 || ![dict exists $benches [lindex $argv 0]]} {
    puts stderr "usage: tclsh tb/run.tcl bench|reset"
    exit 1
}
set name [lindex $argv 0]
set top [dict get $benches $name top]
set figure [dict get $benches $name figure]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir [file normalize $env(SIGNOFF_DIR)]
}
cd [file dirname [file dirname [file normalize [info script]]]]
if {![info exists dir]} {
    set dir [file normalize build/tb]
}
file mkdir $dir
set program [file join $dir $top.vvp]
set log [file join $dir $name.log]

proc fail {message} {
    puts stderr "tb/run.tcl: $message"
    exit 1
}

# exec raises an error on a non-zero exit, and stderr is merged so that a
# warning alone does not
set sources [list tb/$top.sv rtl/march_bist.sv model/sram16x16.sv]
if {[catch {exec iverilog -g2012 -s $top -o $program {*}$sources 2>@1} output]} {
    puts stderr $output
    fail "compile of $top failed"
}
if {$output ne ""} {
    puts stderr $output
}

# -N ends the run at a $stop instead of waiting for input
set status [catch {exec vvp -N $program +sram_parameters=tests/cases/model_tt.params 2>@1} output]
set channel [open $log w]
puts $channel $output
close $channel
if {$status} {
    puts stderr $output
    fail "run of $top failed, output in $log"
}

# Every "name = number" line on stdout is read as a figure, so the figure
# line must be the only one of that form.
set value ""
set lines 0
foreach line [split $output \n] {
    if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key number]} {
        if {$key ne $figure} {
            fail "stray figure line in $log: $line"
        }
        set value $number
        incr lines
    }
}
if {$lines != 1} {
    fail "$lines lines of $figure in $log instead of one"
}
if {![string is integer -strict $value]} {
    fail "$figure is not an integer: $value"
}
puts $output
