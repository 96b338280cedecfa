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

# parameter sets
# The first typical fit runs every start. The first fast_hot fit, whose line leaks 44 nA, runs the
# power-up start again, so that its 1 ms power-down droops the line by about 0.4 V.
set fits {
    typical {ramp power_down pd_low} {}
    fast_hot {ramp} {VDD_V=1.32 DC_GAIN_DB=90.01 FU_MHZ=3.441 SLEW_UP_V_PER_US=1.055
                     SLEW_DOWN_V_PER_US=0.914 OFFSET_MV=0.168 LEAK_NA=43.58 HELD_STEP_MV=-16.29 HELD_NS=45.0}
}

file mkdir build/model_tb
set failures 0
foreach {fit starts overrides} $fits {
    set image build/model_tb/tb_sulva_model_$fit.vvp
    set options {}
    foreach override $overrides {
        lappend options -Ptb_sulva_model.$override
    }
    if {[catch {exec iverilog -g2012 -s tb_sulva_model -o $image {*}$options tests/model/tb_sulva_model.sv \
                    {*}$models $sequencer $cells $udp 2>@1} message]} {
        give_up "compile failed\n$message"
    }

    # each start is its own run, with its own time zero
    foreach start $starts {
        if {[catch {exec vvp -n $image +start=$start +seed=7 2>@1} log]} {
            give_up "vvp failed on $fit, start $start\n$log"
        }
        set counts {}
        foreach line [split $log \n] {
            if {[regexp {^failures = (\d+)$} $line -> count]} {
                lappend counts $count
            } elseif {[regexp {^FAIL } $line]} {
                puts stderr "$fit $start: $line"
            } elseif {![regexp {^(\S+\.sv:\d+: \$finish called at \d+ \(\d+\w+\)|\s*)$} $line]} {
                give_up "unparsed output on $fit, start $start: $line"
            }
        }
        if {[llength $counts] != 1} {
            give_up "$fit, start $start printed [llength $counts] failures lines"
        }
        incr failures [lindex $counts 0]
    }
}

puts "failures = $failures"
exit [expr {$failures > 0}]
