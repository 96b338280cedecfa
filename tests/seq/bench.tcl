#!/usr/bin/env tclsh
# seq bench: the model's self-checking bench and the sequencer's own Icarus tests

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root

proc fail {message} {
    puts stderr "seq bench: $message"
    exit 1
}

proc run_tcl {script args} {
    set status 0
    if {[catch {exec tclsh $script {*}$args 2>@1} output options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code ne "CHILDSTATUS"} {
            fail "$script did not run: $output"
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

# self-checking bench around the real-number model
set model_runner tests/model/run.tcl
if {![file exists $model_runner]} {
    fail "$model_runner is missing, so the model bench cannot run"
}
lassign [run_tcl $model_runner] status output
set lines [regexp -all -inline -line {^failures = (\d+)$} $output]
if {[llength $lines] != 2} {
    puts $output
    fail "$model_runner printed [expr {[llength $lines] / 2}] lines of failures = N, not one"
}
set model_failures [lindex $lines 1]
if {$status != 0 && $model_failures == 0} {
    puts $output
    fail "$model_runner exited with $status"
}
puts "model bench: $model_failures failures"

# own tests on the RTL and the gate netlist
# The runner exits 1 when a test fails and 2 when the tests cannot run.
# Its closing lines are the sums over both views and both starts.
lassign [run_tcl tests/seq/run.tcl rtl gate] status output
set totals [regexp -all -inline -line {^(\d+) passed, (\d+) failed$} $output]
set unknowns [regexp -all -inline -line {^reset_unknowns = (\d+)$} $output]
if {$status > 1 || [llength $totals] == 0 || [llength $unknowns] == 0} {
    puts $output
    fail "the sequencer tests did not run through"
}
lassign [lrange $totals end-2 end] - passed own_failures
set reset_unknowns [lindex $unknowns end]
foreach line [split $output \n] {
    if {[string match "FAIL *" $line]} {
        puts "  $line"
    }
}
puts "sequencer tests: $passed passed, $own_failures failed"

puts "failures = [expr {$model_failures + $own_failures}]"
puts "reset_unknowns = $reset_unknowns"
