#!/usr/bin/env tclsh
# Known-answer tests of the model fit (tools/model_fit.tcl) on the traces in tests/cases

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools model_fit.tcl]
set cases [file join $root build model_fit_cases]
file delete -force $cases
if {[catch {exec tclsh [file join $root tests cases model_cases.tcl] $cases 2>@1} message]} {
    puts "FAIL the test traces could not be written: $message"
    exit 1
}

set passed 0
set failed 0

proc report {name problems} {
    global passed failed
    if {[llength $problems]} {
        puts "FAIL $name: [join $problems {; }]"
        incr failed
    } else {
        puts "ok   $name"
        incr passed
    }
}

proc expect {result expected} {
    set problems {}
    foreach {name value tolerance} $expected {
        if {![dict exists $result $name]} {
            lappend problems "$name missing"
        } elseif {abs([dict get $result $name] - $value) > $tolerance} {
            lappend problems "$name = [format %.4g [dict get $result $name]], expected $value +- $tolerance"
        }
    }
    return $problems
}

proc expect_error {name script} {
    if {[catch {uplevel 1 $script} message]} {
        report $name {}
    } else {
        report $name [list "ran clean, but it must fail"]
    }
}

# slew, unequal in both directions
if {[catch {
    set trace [model_fit::read_trace $cases/model_slew_known.txt {v(line) v(tap_source)}]
    set problems [expect [model_fit::slew $trace] {slew_down_v_per_us 1.0 0.02 slew_up_v_per_us 0.5 0.01}]
} message]} {
    set problems [list $message]
}
report model_slew_known $problems

expect_error model_slew_stuck {
    model_fit::slew [model_fit::read_trace $cases/model_slew_stuck.txt {v(line) v(tap_source)}]
}

# wake
if {[catch {
    set trace [model_fit::read_trace $cases/model_wake_known.txt {v(line) v(pd) v(por_n) v(vdd)}]
    set result [model_fit::wake $trace 1.2 2.0 100.0 0.75 100.0]
    set problems [expect $result {
        por_v 0.9 0.02
        bias_ok_cold_ns 500 2
        bias_ok_ns 80 1
        wake_delay_ns 270 1
        final_v 0.7505 0.00002
        offset_mv 0.5075 0.02
        leak_na -10 0.2
        entry_step_mv 1.0 0.02
        droop_mv -1.0 0.02
        settle_kick_mv -0.5 0.02
        leg_step_mv 3.0 0.02
        held_step_mv -8 0.5
        held_ns 40 3
    }]
} message]} {
    set problems [list $message]
}
report model_wake_known $problems

# a third wake after a PD rise is not part of the fit
if {[catch {
    set trace [model_fit::read_trace $cases/model_wake_third.txt {v(line) v(pd) v(por_n) v(vdd)}]
    set result [model_fit::wake $trace 1.2 2.0 100.0 0.75 100.0]
    set problems [expect $result {
        bias_ok_ns 80 1
        wake_delay_ns 270 1
        final_v 0.7505 0.00002
        leak_na -10 0.2
        leg_step_mv 3.0 0.02
        held_step_mv -8 0.5
        held_ns 40 3
    }]
} message]} {
    set problems [list $message]
}
report model_wake_third $problems

expect_error model_wake_one_fall {
    model_fit::wake [model_fit::read_trace $cases/model_wake_one_fall.txt {v(line) v(pd)}] 1.2 2.0 100.0 0.75 100.0
}
expect_error model_wake_no_por {
    model_fit::read_trace $cases/model_wake_no_por.txt {v(line) v(pd) v(por_n)}
}
expect_error model_wake_garbled {
    model_fit::read_trace $cases/model_wake_garbled.txt {v(line) v(pd)}
}
expect_error model_trace_missing {
    model_fit::read_trace $cases/model_no_such_trace.txt {v(line)}
}

# figures from a log
set log [file join $cases figures.log]
set channel [open $log w]
puts $channel "dc_gain_db = 96.5\nugf_mhz = 2.7\nugf_mhz = 2.8\nwake_us = nan\nfu = 1"
close $channel
if {[catch {
    set problems [expect [model_fit::figures $log {dc_gain_db ugf_mhz}] {dc_gain_db 96.5 1e-9 ugf_mhz 2.8 1e-9}]
} message]} {
    set problems [list $message]
}
report model_figures_known $problems
expect_error model_figures_absent {
    model_fit::figures $log {phase_margin_deg}
}
expect_error model_figures_nan {
    model_fit::figures $log {wake_us}
}
puts "model fit: $passed passed, $failed failed"
exit [expr {$failed > 0}]
