#!/usr/bin/env tclsh
# SULVA model testbench in Icarus: tclsh tests/model/run.tcl ?sequencer.sv?
# Prints one line, failures = N. Exits 0 with no failures, 1 with failures, and 2 with
# no failures line when the bench could not be compiled, run or read.

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root

proc give_up {message} {
    puts stderr "model testbench: $message"
    exit 2
}

set sequencer [file normalize [expr {[llength $argv] ? [lindex $argv 0] : "rtl/sulva_seq.sv"}]]
if {![info exists env(PDK_ROOT)]} {
    give_up "PDK_ROOT is not set"
}
set udp [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog sg13g2_udp.v]
set cells build/seq/sg13g2_stdcell_functional.v
foreach path [list $sequencer $udp $cells] {
    if {![file readable $path]} {
        give_up "$path is missing (run make build first)"
    }
}
set models [lsort [glob -nocomplain model/*.sv]]
if {[llength $models] == 0} {
    give_up "no model sources in model/"
}

file mkdir build/model_tb
set image build/model_tb/tb_sulva_model.vvp
if {[catch {exec iverilog -g2012 -s tb_sulva_model -o $image tests/model/tb_sulva_model.sv \
                {*}$models $sequencer $cells $udp 2>@1} message]} {
    give_up "compile failed\n$message"
}

# each start of the bench is its own run, with its own time zero
set failures 0
foreach start {ramp power_down pd_low} {
    if {[catch {exec vvp -n $image +start=$start +seed=7 2>@1} log]} {
        give_up "vvp failed on start $start\n$log"
    }
    set counts {}
    foreach line [split $log \n] {
        if {[regexp {^failures = (\d+)$} $line -> count]} {
            lappend counts $count
        } elseif {[regexp {^FAIL } $line]} {
            puts stderr "$start: $line"
        } elseif {![regexp {^(\S+\.sv:\d+: \$finish called at \d+ \(\d+\w+\)|VCD info:.*|\s*)$} $line]} {
            give_up "unparsed output on start $start: $line"
        }
    }
    if {[llength $counts] != 1} {
        give_up "start $start printed [llength $counts] failures lines"
    }
    incr failures [lindex $counts 0]
}

puts "failures = $failures"
exit [expr {$failures > 0}]
