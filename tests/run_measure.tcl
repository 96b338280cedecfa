#!/usr/bin/env tclsh
# Known-answer tests of the measure files in benches (wake, kick, events, doublet, loop)

set here [file dirname [file normalize [info script]]]
cd [file join $here cases]
set cases [lsort [glob -directory [file join $here cases] measure_*.sp]]
if {[llength $cases] == 0} {
    puts stderr "no measure cases found"
    exit 1
}

set passed 0
set failed 0
foreach deck $cases {
    set name [file rootname [file tail $deck]]
    set expects {}
    set absents {}
    set want_fail 0
    set handle [open $deck]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\* expect fail} $line]} {
            set want_fail 1
        } elseif {[regexp {^\* expect absent (\w+)} $line -> figure]} {
            lappend absents $figure
        } elseif {[regexp {^\* expect (\w+) (\S+) (\S+)} $line -> figure value tolerance]} {
            lappend expects $figure $value $tolerance
        }
    }
    close $handle
    if {!$want_fail && [llength $expects] == 0} {
        puts "FAIL $name: the case states no expectation"
        incr failed
        continue
    }

    set status 0
    if {[catch {exec ngspice -b [file tail $deck] 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $status]} { set status 1 }
    }
    set problems {}
    if {$want_fail} {
        if {$status == 0} { lappend problems "ran clean, but it must fail" }
    } elseif {$status != 0} {
        lappend problems "ngspice exited with $status"
    } else {
        foreach figure $absents {
            if {[regexp -line "^$figure = " $output]} {
                lappend problems "$figure printed, but it must be left out"
            }
        }
        foreach {figure value tolerance} $expects {
            if {![regexp -line "^$figure = (\\S+)\$" $output -> got]} {
                lappend problems "$figure not printed"
            } elseif {![string is double -strict $got] || abs($got - $value) > $tolerance} {
                lappend problems "$figure = $got, expected $value +- $tolerance"
            }
        }
    }
    if {[llength $problems]} {
        puts "FAIL $name: [join $problems {; }]"
        incr failed
    } else {
        puts "ok   $name"
        incr passed
    }
}
puts "measure: $passed passed, $failed failed"
exit [expr {$failed > 0}]
