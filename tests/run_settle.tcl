#!/usr/bin/env tclsh
# Known-answer tests of the settle bench measures on the decks in tests/cases/settle

set here [file dirname [file normalize [info script]]]
cd [file join $here cases settle]

# deck {figure {low high} ...}; an empty list means that no figure may be printed
set cases {
    settle_known.sp {
        threshold_high_mv {14.5 15.5} threshold_low_mv {-25.5 -24.5} hysteresis_mv {0 1.5}
        flag_edges {4 4} delay_ns {58 62} delay_high_out_ns {58 62} delay_high_in_ns {58 62}
        delay_low_out_ns {28 32} delay_low_in_ns {28 32} supply_on_ua {3.95 4.05}
        supply_off_ua {0.0099 0.0101} flag_on_ns {57 64} tap_step_on_mv {2.0 2.5}
        tap_step_off_mv {2.0 2.5} line_step_on_mv {1.1 1.25} line_step_off_mv {-1.25 -1.1}
    }
    settle_known_reversed.sp {
        threshold_high_mv {24.5 25.5} threshold_low_mv {-15.5 -14.5} flag_edges {4 4}
        delay_ns {58 62} delay_high_out_ns {28 32} delay_high_in_ns {28 32}
        delay_low_out_ns {58 62} delay_low_in_ns {58 62} supply_on_ua {7.95 8.05}
        supply_off_ua {0.0199 0.0201}
    }
    settle_no_window.sp {}
    settle_no_flag.sp {}
    settle_missing.sp {}
}

set passed 0
set failed 0
foreach {deck expected} $cases {
    set status [catch {exec ngspice -b $deck 2>@1} log]
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^([a-z_]+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    set errors {}
    if {[llength $expected] == 0} {
        foreach name {threshold_high_mv threshold_low_mv delay_ns supply_on_ua} {
            if {[dict exists $figures $name]} {
                lappend errors "$name printed from a broken input"
            }
        }
    } else {
        foreach {name range} $expected {
            lassign $range low high
            if {![dict exists $figures $name]} {
                lappend errors "$name missing"
            } elseif {[dict get $figures $name] < $low || [dict get $figures $name] > $high} {
                lappend errors "$name = [dict get $figures $name], expected $low to $high"
            }
        }
    }
    if {[llength $errors] == 0} {
        puts "PASS $deck"
        incr passed
    } else {
        puts "FAIL $deck: [join $errors {; }]"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed != 0}]
