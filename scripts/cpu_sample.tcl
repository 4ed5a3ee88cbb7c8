#!/usr/bin/env tclsh
# usage: tclsh scripts/cpu_sample.tcl ROOT PID OUTFILE
#
# Samples the CPU time of every process working under ROOT four times a
# second until process PID ends, then writes one line a process: pid, command,
# CPU seconds (user and system), working folder and command line. A process
# that lives less than a quarter second can be missed, and each is short by
# at most the last quarter second of its life.

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/cpu_sample.tcl ROOT PID OUTFILE"
    exit 1
}
lassign $argv root watched outfile
set root [file normalize $root]
set ticks 100.0

proc slurp {path} {
    set file [open $path r]
    fconfigure $file -translation binary
    set text [read $file]
    close $file
    return $text
}

set seen [dict create]
while {[file exists /proc/$watched]} {
    foreach folder [glob -nocomplain -directory /proc {[0-9]*}] {
        set pid [file tail $folder]
        if {[catch {file readlink $folder/cwd} cwd] || ![string match $root* $cwd]} {
            continue
        }
        if {[catch {
            set stat [slurp $folder/stat]
            set cmdline [string map [list \0 " " \n " " \t " "] [slurp $folder/cmdline]]
        }]} {
            continue
        }
        # the command may hold spaces, so fields are counted from its closing bracket
        set close [string last ")" $stat]
        set command [string range $stat [expr {[string first "(" $stat] + 1}] [expr {$close - 1}]]
        set fields [split [string trim [string range $stat [expr {$close + 1}] end]]]
        set cpu [expr {([lindex $fields 11] + [lindex $fields 12]) / $ticks}]
        set key "$pid [lindex $fields 19]"
        dict set seen $key [list $pid $command $cpu $cwd [string trim $cmdline]]
    }
    after 250
}

set file [open $outfile w]
dict for {key record} $seen {
    puts $file [join $record \t]
}
close $file
