#!/usr/bin/env tclsh
# Known-answer tests of tools/samples.tcl on run folders in tests/cases

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc run {args} {
    set status 0
    if {[catch {exec tclsh tools/samples.tcl {*}$args 2>@1} output options]} {
        set status 1
    }
    return [list $status $output]
}

source [file join $root tests check.tcl]

# every sample in numeric order, last figure of each log
lassign [run tests/cases/samples_good loop.dc_gain_db loop.phase_margin_deg] status output
set expected [join {
    "loop slow_cold dc_gain_db=93.0 phase_margin_deg=79.1"
    "loop slow_cold_sample_1 dc_gain_db=91.5 phase_margin_deg=78.0"
    "loop slow_cold_sample_2 dc_gain_db=90.0 phase_margin_deg=80.5"
    "loop slow_cold_sample_10 dc_gain_db=94.25 phase_margin_deg=61.0"
    "loop: 4 runs, 3 mismatch samples"
} "\n"]
check samples_good {$status == 0 && $output eq $expected}

# figures asked in the other order come out in that order
lassign [run tests/cases/samples_good loop.phase_margin_deg loop.dc_gain_db] status output
check samples_order {$status == 0 && [string match "loop slow_cold phase_margin_deg=79.1 dc_gain_db=93.0*" $output]}

# missing, garbled and absent inputs fail
lassign [run tests/cases/samples_missing loop.dc_gain_db loop.phase_margin_deg] status output
check samples_missing {$status == 1}
lassign [run tests/cases/samples_garbled loop.dc_gain_db] status output
check samples_garbled {$status == 1}
lassign [run tests/cases/samples_none loop.dc_gain_db] status output
check samples_no_folder {$status == 1}
lassign [run tests/cases/samples_good macro.wake_us] status output
check samples_no_bench {$status == 1}
lassign [run tests/cases/samples_good dc_gain_db] status output
check samples_bad_argument {$status == 1}

puts "samples: $passed passed, $failed failed"
exit [expr {$failed > 0}]
