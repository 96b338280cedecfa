#!/usr/bin/env tclsh
# sulva_seq testbench in Icarus: tclsh tests/seq/run.tcl ?rtl? ?gate?

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set build build/seq
file mkdir $build

set views $argv
if {[llength $views] == 0} {
    set views {rtl gate}
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# kit cells without timing
# Icarus rejects the kit's ifnone edge paths, so the specify blocks are
# dropped and the delayed_ nets of the timing checks become the pins.
proc functional_cells {kit_dir output} {
    set lines {}
    set in_specify 0
    foreach line [split [read_text [file join $kit_dir sg13g2_stdcell.v]] "\n"] {
        if {[regexp {^\s*specify\y} $line]} {
            set in_specify 1
        }
        if {$in_specify} {
            if {[regexp {^\s*endspecify\y} $line]} {
                set in_specify 0
            }
            continue
        }
        if {[regexp {^\s*wire\s+delayed_} $line]} continue
        lappend lines [string map {delayed_ ""} $line]
    }
    write_text $output [join $lines \n]
}

# register access in the gate netlist
# Each flop's D net is forced to its bit and the clock net gets two
# forced edges, during the low phase of CLK. The second edge is needed
# because the registers are still held by the reset synchroniser at the
# first one. A partial reset forces the inverted reset inside each chosen
# step flop.
proc gate_access {netlist build} {
    set text [read_text $netlist]
    set forces {}
    set releases {}
    set clear_forces {}
    set clear_releases {}
    set step_bits [dict create]
    set count 0
    set scalars {reset_meta reset_value[0] reset_release reset_value[1]
                 bias_meta bias_value[0] bias_ready bias_value[1] bias_held bias_value[1]
                 settle_meta settle_value[0] settle_ready settle_value[1]
                 settle_on on_value}
    foreach {whole instance body} [regexp -all -inline {sg13g2_dfrbpq?_1\s+(\S+)\s*\(([^;]*)\);} $text] {
        if {![regexp {\.D\(\s*(\\\S+ |[\w$]+)\s*\)} $body -> d_net]
            || ![regexp {\.Q\(\s*(\\\S+ |[\w$]+)\s*\)} $body -> q_net]} {
            error "cannot read D and Q of a flop in $netlist"
        }
        if {[regexp {^\\?(step|count|settle_run)\[(\d+)\] $} $q_net -> register bit]} {
            set value "[dict get {step step count count settle_run run} $register]_value\[$bit\]"
            if {$register eq "step"} {
                dict set step_bits $bit [list $instance $q_net]
            }
        } elseif {[dict exists $scalars $q_net]} {
            set value [dict get $scalars $q_net]
        } else {
            error "flop output $q_net is not a known register"
        }
        lappend forces "        force dut.$d_net = $value;"
        lappend releases "        release dut.$d_net;"
        incr count
    }
    if {$count != 24} {
        error "expected 24 flops in $netlist, found $count"
    }
    if {[dict size $step_bits] != 5} {
        error "expected 5 step flops in $netlist, found [dict size $step_bits]"
    }

    set body [join $forces \n]\n
    foreach level {0 1 0 1 0} {
        append body "        force dut.clock_run = 1'b$level;\n        #1;\n"
    }
    append body [join $releases \n]\n
    append body "        release dut.clock_run;\n"
    write_text $build/gate_load.svh $body

    set read_lines {}
    foreach bit [lsort -integer [dict keys $step_bits]] {
        lassign [dict get $step_bits $bit] instance q_net
        lappend clear_forces "        if (mask\[$bit\]) force dut.$instance.int_fwire_r = 1'b1;"
        lappend clear_releases "        release dut.$instance.int_fwire_r;"
        lappend read_lines "        read_step\[$bit\] = dut.$q_net;"
    }
    write_text $build/gate_clear.svh "[join $clear_forces \n]\n        #0.1;\n[join $clear_releases \n]\n"
    write_text $build/gate_step.svh "[join $read_lines \n]\n"
}

if {![info exists env(PDK_ROOT)]} {
    puts "PDK_ROOT is not set"
    puts "reset_unknowns = 6"
    puts "0 passed, 1 failed"
    exit 2
}
set kit_dir [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set cells $build/sg13g2_stdcell_functional.v
functional_cells $kit_dir $cells

set passed 0
set failed 0
set broken 0
set reset_unknowns 0
foreach view $views {
    set sources [list tests/seq/tb_sulva_seq.sv]
    set defines {}
    switch -- $view {
        rtl {
            lappend sources rtl/sulva_seq.sv
        }
        gate {
            if {![file exists $build/sulva_seq.v]
                || [catch {gate_access $build/sulva_seq.v $build} message]} {
                if {![info exists message]} {
                    set message "$build/sulva_seq.v is missing"
                }
                puts "gate: $message"
                incr broken
                incr reset_unknowns 6
                continue
            }
            lappend sources $build/sulva_seq.v
            set defines [list -DGATE_LEVEL -I$build]
        }
        default {
            puts "unknown view $view"
            incr broken
            continue
        }
    }
    lappend sources $cells [file join $kit_dir sg13g2_udp.v]

    set image $build/tb_sulva_seq_$view.vvp
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -Wno-implicit-dimensions \
                    -s tb_sulva_seq -o $image {*}$defines {*}$sources 2>@1} message]} {
        puts "$view: compile failed\n$message"
        incr broken
        incr reset_unknowns 6
        continue
    }
    foreach mode {pd por} {
        set status 0
        if {[catch {exec vvp -n $image +start=$mode 2>@1} log options]} {
            set status 1
        }
        puts "== $view, start $mode"
        puts $log
        if {[regexp -line {^(\d+) passed, (\d+) failed$} $log -> view_passed view_failed]
            && [regexp -line {^reset_unknowns = (\d+)$} $log -> unknowns]} {
            incr passed $view_passed
            incr failed $view_failed
            incr reset_unknowns $unknowns
            if {$status && $view_failed == 0} {
                incr broken
            }
        } else {
            puts "$view: no closing lines from the testbench"
            incr broken
            incr reset_unknowns 6
        }
    }
}

puts "reset_unknowns = $reset_unknowns"
# A view that could not run counts as failed, and the exit status says so.
incr failed $broken
puts "$passed passed, $failed failed"
if {$broken} {
    exit 2
}
exit [expr {$failed != 0}]
