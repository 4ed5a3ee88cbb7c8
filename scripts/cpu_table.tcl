#!/usr/bin/env tclsh
# usage: tclsh scripts/cpu_table.tcl SAMPLES ROOT
#
# Sums the CPU seconds that scripts/cpu_sample.tcl recorded for a run of the
# sign-off under ROOT, by configuration and bench or fault, and gives the mean
# set-up and elapsed time of each group's ngspice runs from the `rusage all`
# lines of their logs. ngspice times both on the wall clock.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/cpu_table.tcl SAMPLES ROOT"
    exit 1
}
lassign $argv samples root
set root [file normalize $root]

proc slurp {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

# adds to the entry of a dictionary, which starts at zero
proc accumulate {name key value} {
    upvar $name sums
    set sum 0.0
    if {[dict exists $sums $key]} {
        set sum [dict get $sums $key]
    }
    dict set sums $key [expr {$sum + $value}]
}

# group of a working folder
proc group {folder command} {
    if {[regexp {/build/signoff/([^/]+)/spec/([^/]+)} $folder -> config bench]} {
        return "$config $bench"
    }
    if {[regexp {/build/signoff/([^/]+)/faults/([^/]+)} $folder -> config fault]} {
        return "$config fault $fault"
    }
    if {[regexp {/build/signoff/([^/]+)} $folder -> config]} {
        return "$config checks ($command)"
    }
    return "other ($command)"
}

set cpu [dict create]
set runs [dict create]
set total 0.0
foreach line [split [string trim [slurp $samples]] \n] {
    lassign [split $line \t] pid command seconds folder
    if {![string is double -strict $seconds]} {
        puts stderr "cpu_table: unparsed line in $samples: $line"
        exit 1
    }
    set key [group $folder $command]
    dict incr runs $key 0
    if {$command eq "ngspice"} {
        dict incr runs $key
    }
    accumulate cpu $key $seconds
    set total [expr {$total + $seconds}]
}

# set-up and elapsed time from the logs
set setup [dict create]
set elapsed [dict create]
set logs [dict create]
proc walk {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            lappend found {*}[walk $path]
        } elseif {[string match *.log $path]} {
            lappend found $path
        }
    }
    return $found
}
foreach log [walk [file join $root build signoff]] {
    set text [slurp $log]
    if {![regexp {Total elapsed time \(seconds\) = (\S+)} $text -> spent]} {
        continue
    }
    set prepared 0.0
    foreach label {{Netlist loading time} {Subckt and Param expansion time} {Netlist parsing time}} {
        if {[regexp "$label = (\\S+)" $text -> part]} {
            set prepared [expr {$prepared + $part}]
        }
    }
    set key [group [file dirname $log] ngspice]
    dict incr logs $key
    accumulate setup $key $prepared
    accumulate elapsed $key $spent
}

puts "| Group | ngspice runs | CPU minutes | Set-up a run (s) | Elapsed a run (s) |"
puts "|---|---|---|---|---|"
foreach key [lsort [dict keys $cpu]] {
    set prepared ""
    set whole ""
    if {[dict exists $logs $key]} {
        set count [dict get $logs $key]
        set prepared [format %.1f [expr {[dict get $setup $key] / $count}]]
        set whole [format %.1f [expr {[dict get $elapsed $key] / $count}]]
    }
    puts [format "| %s | %d | %.1f | %s | %s |" $key [dict get $runs $key] [expr {[dict get $cpu $key] / 60.0}] $prepared $whole]
}
puts [format "| all sampled | | %.1f | | |" [expr {$total / 60.0}]]
