#!/usr/bin/env tclsh
# sulva_seq through the stock OpenROAD flow: tclsh flow/run.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

if {[info exists env(FLOW_HOME)]} {
    set flow_home $env(FLOW_HOME)
} else {
    set flow_home /opt/orfs/flow
}
if {![file exists $flow_home/Makefile]} {
    fail "no OpenROAD flow at $flow_home"
}

# fresh run under build/flow, two threads
set work $root/build/flow
file delete -force $work
file mkdir $work
set log $work/flow.log
set arguments [list make -C $flow_home DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work \
                   SEQ_ROOT=$root FLOW_HOME=$flow_home NUM_CORES=2 finish]
if {[catch {exec {*}$arguments >& $log} message]} {
    puts [exec tail -n 30 $log]
    fail "the flow stopped: [lindex [split $message \n] end]"
}

set results $work/results/ihp-sg13g2/sulva_seq/base
set reports $work/reports/ihp-sg13g2/sulva_seq/base
proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# worst slack over both corners after routing
set figures [dict create]
foreach line [split [string trim [read_text $results/figures.txt]] \n] {
    if {![regexp {^(setup_slack_ns|hold_slack_ns) (slow|fast) (\S+)$} $line -> name corner value]
        || ![string is double -strict $value]} {
        fail "unparsed line '$line' in $results/figures.txt"
    }
    dict lappend figures $name $value
}
foreach name {setup_slack_ns hold_slack_ns} {
    if {![dict exists $figures $name] || [llength [dict get $figures $name]] != 2} {
        fail "$name is not given for both corners"
    }
}

# violations left by the detailed router
# The router writes its report only when violations remain, so its log must
# say that it finished.
set route_log [read_text $work/logs/ihp-sg13g2/sulva_seq/base/5_2_route.log]
if {![regexp {Total number of violations = (\d+)|Number of violations = (\d+)} $route_log]} {
    fail "no violation count in the detailed routing log"
}
set counts [regexp -all -inline {(?:Total number of violations|Number of violations) = (\d+)} $route_log]
set route_violations [lindex $counts end]
if {[file exists $reports/5_route_drc.rpt]} {
    set listed [regexp -all {violation type} [read_text $reports/5_route_drc.rpt]]
    if {$listed > $route_violations} {
        set route_violations $listed
    }
}

puts "setup_slack_ns = [format %.4f [tcl::mathfunc::min {*}[dict get $figures setup_slack_ns]]]"
puts "hold_slack_ns = [format %.4f [tcl::mathfunc::min {*}[dict get $figures hold_slack_ns]]]"
puts "route_violations = $route_violations"
