#!/usr/bin/env tclsh
# Model bench: block runs at the corner, the fit, and the model's wakes in Icarus

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools model_fit.tcl]

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# environment
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set run $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set stdcell [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog sg13g2_udp.v]
set cells [file join $root build seq sg13g2_stdcell_functional.v]
set vvp_sequencer [file join $root build seq sulva_seq.vvp]
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $stdcell $cells $vvp_sequencer] {
    if {![file readable $path]} {
        fail "$path is missing (run make build first)"
    }
}
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}
cd $run

# ngspice setup, as signoff writes it for its own decks
set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
set init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
foreach model {mosvar psp103 psp103_nqs r3_cmc} {
    append init "osdi [file join $osdi $model.osdi]\n"
}
write_text .spiceinit $init
write_text seq_cosim.inc [string map [list {$ROOT} $root] [read_text [file join $root benches seq_cosim.inc]]]

# decks
# The loop and settle runs are the project's own benches, with their relative includes
# made absolute, so their figures are the ones that the loop and settle rows judge.
proc deck_head {title} {
    global env
    return "SULVA model bench: $title\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
}

proc from_bench {bench title} {
    global root
    set lines [split [read_text [file join $root benches $bench]] \n]
    set text [deck_head $title]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] ne "absolute"} {
            set line ".include [file normalize [file join $root benches $path]]"
        }
        append text $line\n
    }
    return $text
}

write_text loop.sp [from_bench loop.sp "loop run"]
write_text settle.sp [from_bench settle.sp "settle run"]
write_text slew.sp "[deck_head {slew run}].include $root/spice/sulva_core.spice\n.include $root/benches/model_slew.inc\n.end\n"
write_text wake.sp "[deck_head {wake run}].include $root/spice/sulva_core.spice\n.include $run/seq_cosim.inc\n.include $root/benches/model_wake.inc\n.include $root/benches/wake_measure.inc\n.end\n"

# runs
# ngspice can leave an error in its log and still exit 0, so the log is read as well.
proc simulate {deck} {
    set log [file rootname $deck].log
    file delete -force $log
    set status [catch {exec ngspice -b $deck > $log 2>@1}]
    set text [read_text $log]
    if {$status} {
        fail "ngspice failed on $deck, see $log"
    }
    foreach pattern {{(?n)^Error} {measure_error} {aborted} {timestep too small}} {
        if {[regexp $pattern $text]} {
            fail "$deck: '$pattern' in $log"
        }
    }
    return $log
}

foreach file {wake_trace.txt slew_trace.txt model_trace.txt long_trace.txt} {
    file delete -force $file
}
set loop_log [simulate loop.sp]
set settle_log [simulate settle.sp]
simulate slew.sp
set wake_log [simulate wake.sp]

# fit
if {[catch {
    set loop [model_fit::figures $loop_log {dc_gain_db ugf_mhz}]
    set settle [model_fit::figures $settle_log {threshold_high_mv threshold_low_mv delay_high_in_ns
        delay_low_in_ns delay_high_out_ns delay_low_out_ns flag_on_ns}]
    set transistor [model_fit::figures $wake_log {wake_us final_v}]
    set slew [model_fit::slew [model_fit::read_trace slew_trace.txt {v(line) v(tap_source)}]]
    set wake_trace [model_fit::read_trace wake_trace.txt {v(line) v(pd) v(rel_amp) v(en_bias)
        v(out_en) v(bias_ok) v(por_n) v(en_settle) v(vdd)}]
    set wake [model_fit::wake $wake_trace $vdd [dict get $loop ugf_mhz] [dict get $loop dc_gain_db] 0.75 100.0]
} message]} {
    fail "fit: $message"
}

set parameters [dict create \
    VDD_V $vdd \
    DC_GAIN_DB [dict get $loop dc_gain_db] \
    FU_MHZ [dict get $loop ugf_mhz] \
    SLEW_UP_V_PER_US [dict get $slew slew_up_v_per_us] \
    SLEW_DOWN_V_PER_US [dict get $slew slew_down_v_per_us] \
    OFFSET_MV [dict get $wake offset_mv] \
    LEAK_NA [dict get $wake leak_na] \
    ENTRY_STEP_MV [dict get $wake entry_step_mv] \
    SETTLE_KICK_MV [dict get $wake settle_kick_mv] \
    LEG_STEP_MV [dict get $wake leg_step_mv] \
    HELD_STEP_MV [dict get $wake held_step_mv] \
    HELD_NS [dict get $wake held_ns] \
    POR_V [dict get $wake por_v] \
    BIAS_OK_NS [dict get $wake bias_ok_ns] \
    BIAS_OK_COLD_NS [dict get $wake bias_ok_cold_ns] \
    WINDOW_HIGH_MV [dict get $settle threshold_high_mv] \
    WINDOW_LOW_MV [dict get $settle threshold_low_mv] \
    SETTLE_ENTER_NS [expr {max([dict get $settle delay_high_in_ns], [dict get $settle delay_low_in_ns])}] \
    SETTLE_LEAVE_NS [expr {max([dict get $settle delay_high_out_ns], [dict get $settle delay_low_out_ns])}] \
    SETTLE_ON_NS [dict get $settle flag_on_ns]]

# model wakes
# The model's trace goes through the same wake measures as the transistor run, from an
# ngspice deck that plays it back, so both wake times are defined alike.
set sources [list [file join $root benches model_wake.sv]]
foreach file [lsort [glob -directory [file join $root model] *.sv]] {
    lappend sources $file
}
lappend sources [file join $root rtl sulva_seq.sv] $cells $stdcell

proc model_run {name sleep_us tail_ns} {
    global parameters sources
    set options {}
    dict for {key value} $parameters {
        lappend options -Pmodel_wake.$key=$value
    }
    lappend options -Pmodel_wake.SLEEP_US=$sleep_us -Pmodel_wake.TAIL_NS=$tail_ns
    if {[catch {exec iverilog -g2012 -s model_wake -o $name.vvp {*}$options {*}$sources 2>@1} message]} {
        fail "iverilog: $message"
    }
    if {[catch {exec vvp -n $name.vvp +trace=${name}_trace.txt 2>@1} output]} {
        fail "vvp $name: $output"
    }
    write_text $name.log $output
    if {[regexp {model_error: [^\n]*} $output problem]} {
        fail "$name: $problem"
    }
    set figures [model_fit::figures $name.log {model_wake_delay_ns model_droop_mv model_final_v}]
    set span [expr {$tail_ns * 1e-9 + 1e-6}]
    set deck "SULVA model bench: wake measures on the model's $name trace\n"
    append deck "afile %v(\[line pd rel_amp ready kick\]) trace_source\n"
    append deck ".model trace_source filesource(file=\"${name}_trace.txt\" amploffset=\[0 0 0 0 0\]"
    append deck " amplscale=\[1 1 1 1 1\] timeoffset=0 timescale=1 timerelative=false amplstep=false)\n"
    append deck ".control\nset num_threads=1\ntran 1n $span 0 1n\n.endc\n"
    append deck ".include [file join $::root benches wake_measure.inc]\n.end\n"
    write_text ${name}_measure.sp $deck
    set log [simulate ${name}_measure.sp]
    return [dict merge $figures [model_fit::figures $log {wake_us ready_margin_ns wakes wakes_unready}]]
}

set model [model_run model 20 1500]
set long [model_run long 1000 4000]
foreach {name figures} [list model $model long $long] {
    if {[dict get $figures wakes] != 1 || [dict get $figures wakes_unready] != 0} {
        fail "the $name run's trace holds no single wake with READY"
    }
}

# figures
set transistor_us [dict get $transistor wake_us]
set model_us [dict get $model wake_us]
if {$transistor_us <= 0} {
    fail "the transistor wake reads $transistor_us us"
}
set error_pct [expr {100.0 * abs($model_us - $transistor_us) / $transistor_us}]

proc figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}
figure wake_error_pct $error_pct
figure transistor_wake_us $transistor_us
figure model_wake_us $model_us
figure transistor_final_v [dict get $transistor final_v] %.6f
figure model_final_v [dict get $model model_final_v] %.6f
figure dc_gain_db [dict get $loop dc_gain_db]
figure fu_mhz [dict get $loop ugf_mhz]
figure slew_up_v_per_us [dict get $slew slew_up_v_per_us]
figure slew_down_v_per_us [dict get $slew slew_down_v_per_us]
foreach name {offset_mv leak_na droop_mv entry_step_mv settle_kick_mv leg_step_mv held_step_mv held_ns
              held_rms_mv por_v bias_ok_ns bias_ok_cold_ns wake_delay_ns} {
    figure $name [dict get $wake $name]
}
figure model_wake_delay_ns [dict get $model model_wake_delay_ns]
figure model_droop_mv [dict get $model model_droop_mv]
figure window_high_mv [dict get $settle threshold_high_mv]
figure window_low_mv [dict get $settle threshold_low_mv]
figure settle_enter_ns [dict get $parameters SETTLE_ENTER_NS]
figure settle_leave_ns [dict get $parameters SETTLE_LEAVE_NS]
figure settle_on_ns [dict get $settle flag_on_ns]
figure model_ready_margin_ns [dict get $model ready_margin_ns]
figure long_sleep_droop_mv [dict get $long model_droop_mv]
figure long_sleep_wake_us [dict get $long wake_us]
figure long_sleep_ready_margin_ns [dict get $long ready_margin_ns]

# own CPU time and that of every simulation run from here
set stat [split [read_text /proc/self/stat]]
set ticks [exec getconf CLK_TCK]
set cpu [expr {([lindex $stat 13] + [lindex $stat 14] + [lindex $stat 15] + [lindex $stat 16]) / double($ticks)}]
figure cpu_s $cpu %.1f
