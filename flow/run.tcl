#!/usr/bin/env tclsh
package require Tcl 8.6

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} { fail "$path is missing" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc json_number {path key} {
    if {![regexp "\"$key\"\\s*:\\s*(\[-+0-9.eE\]+)" [read_text $path] -> value]
            || ![string is double -strict $value]} {
        fail "$key not found in $path"
    }
    return $value
}

# The worst path of one report_checks section of the final report, as {slack corner}.
# Each path group gives its own worst path, so the least of them is the design's.
proc worst_path {path section} {
    set text [read_text $path]
    set start [string first "finish $section\n" $text]
    if {$start < 0} { fail "no '$section' in $path" }
    set text [string range $text $start+[string length "finish $section\n"] end]
    set end [string first "\n=====" $text]
    if {$end >= 0} { set text [string range $text 0 $end] }
    set worst {}
    foreach block [lrange [split [string map {Startpoint: \x01} $text] \x01] 1 end] {
        if {![regexp {Corner: (\S+)} $block -> corner]
                || ![regexp {(-?[0-9.]+)\s+slack \((?:MET|VIOLATED)\)} $block -> slack]} {
            fail "unreadable path in '$section' of $path"
        }
        if {![llength $worst] || $slack < [lindex $worst 0]} { set worst [list $slack $corner] }
    }
    if {![llength $worst]} { fail "no path in '$section' of $path" }
    return $worst
}

# The metrics JSON gives only the worst slack over both corners, so it is taken
# for a corner only when the report shows the worst path at that corner.
proc corner_slack {report metrics section key corner} {
    lassign [worst_path $report $section] slack found
    if {$found ne $corner} {
        fail "the worst path of '$section' is at the $found corner, so the $corner corner's worst is not stated"
    }
    set value [json_number $metrics $key]
    if {abs($value - $slack) > 0.006} {
        fail "$key is $value in $metrics but $slack in $report"
    }
    return $value
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
}

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}

# fresh run folder
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file mkdir $work

if {[catch {exec nproc} cores] || ![string is integer -strict $cores]} { set cores 1 }
set cores [expr {min($cores, 2)}]

# Yosys's abc writes its scratch files under TMPDIR.
set env(TMPDIR) /tmp

set log [file join $work flow.log]
cd $work
if {[catch {
    exec make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=$cores >& $log
}]} {
    set lines [split [string trimright [read_text $log]] \n]
    puts stderr [join [lrange $lines end-29 end] \n]
    fail "make failed, see $log"
}

# figures
set design [file join sky130hd march_bist base]
set report [file join $work reports $design 6_finish.rpt]
set final_metrics [file join $work logs $design 6_report.json]
set route_metrics [file join $work logs $design 5_2_route.json]

set setup [corner_slack $report $final_metrics "report_checks -path_delay max" \
    finish__timing__setup__ws slow]
set hold [corner_slack $report $final_metrics "report_checks -path_delay min" \
    finish__timing__hold__ws fast]
set violations [json_number $route_metrics detailedroute__route__drc_errors]
if {![string is integer -strict $violations]} { fail "violation count '$violations' is no integer" }

puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts "route_violations = $violations"
