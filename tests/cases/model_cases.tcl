#!/usr/bin/env tclsh
# Synthetic traces of the model fit's tests: tclsh tests/cases/model_cases.tcl FOLDER
# tests/run_model.tcl writes them afresh for each run, so no trace is committed.

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tests/cases/model_cases.tcl FOLDER"
    exit 1
}
set folder [lindex $argv 0]
file mkdir $folder
set pi 3.14159265358979

proc write_case {name header rows} {
    global folder
    set channel [open [file join $folder $name] w]
    puts $channel "# Written by tests/cases/model_cases.tcl"
    puts $channel " $header"
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.8e $value}] " "]
    }
    close $channel
}

# slew: 1.0 V/us down from 1 us, 0.5 V/us up from 3 us, 200 mV each
set rows {}
for {set k 0} {$k <= 500} {incr k} {
    set t [expr {$k * 10e-9}]
    set source [expr {($t >= 1.001e-6 && $t < 3.001e-6) ? 0.55 : 0.75}]
    if {$t < 1e-6} {
        set line 0.75
    } elseif {$t < 1.2e-6} {
        set line [expr {0.75 - 1.0e6 * ($t - 1e-6)}]
    } elseif {$t < 3e-6} {
        set line 0.55
    } elseif {$t < 3.4e-6} {
        set line [expr {0.55 + 0.5e6 * ($t - 3e-6)}]
    } else {
        set line 0.75
    }
    lappend rows [list $t $line $source]
}
write_case model_slew_known.txt "time v(line) v(tap_source)" $rows

# the same with LINE stuck, which must fail
set stuck {}
foreach row $rows {
    lappend stuck [lreplace $row 1 1 0.75]
}
write_case model_slew_stuck.txt "time v(line) v(tap_source)" $stuck

# wake
# Supply ramp to 1.2 V over 2 us, por_n at 0.9 V, cold wake at 3 us with bias_ok 500 ns after
# en_bias, power-down from 8 us with a +1 mV entry step and a -10 nA leak on 100 pF, warm wake
# at 28 us with bias_ok after 80 ns, a -0.5 mV detector kick, a +3 mV leg step and rel_amp at
# 28.27 us, then a recovery through fu = 2 MHz chasing -8 mV exp(-t / 40 ns). Final 0.7505 V.
set final 0.7505
set tau [expr {1.0 / (2.0 * $pi * 2e6)}]
set held 40e-9
set step -8e-3
set slope -100.0

proc level {t edges} {
    set value 0.0
    foreach {on off} $edges {
        if {$t >= $on && $t < $off} {
            set value 1.2
        }
    }
    return $value
}

proc sleeping_line {t} {
    global final slope
    if {$t < 8e-6} {
        return $final
    }
    if {$t < 8.01e-6} {
        return [expr {$final + 1e-3 * ($t - 8e-6) / 10e-9}]
    }
    set value [expr {$final + 1e-3 + $slope * ($t - 8.01e-6)}]
    if {$t >= 28.17e-6} {
        set value [expr {$value - 0.5e-3 * min(1.0, ($t - 28.17e-6) / 2e-9)}]
    }
    if {$t >= 28.25e-6} {
        set value [expr {$value + 3e-3 * min(1.0, ($t - 28.25e-6) / 10e-9)}]
    }
    return $value
}

set times {}
for {set k 0} {$k < 558} {incr k} {
    lappend times [expr {$k * 50e-9}]
}
for {set k 0} {$k < 370} {incr k} {
    lappend times [expr {27.9e-6 + $k * 1e-9}]
}
for {set k 0} {$k <= 307} {incr k} {
    lappend times [expr {28.27e-6 + $k * 4e-9}]
}

set start [expr {[sleeping_line 28.27e-6] - $final}]
set rows {}
foreach t $times {
    set supply [expr {min(1.2, 1.2 * $t / 2e-6)}]
    set por [expr {$supply >= 0.9 ? $supply : 0.0}]
    set pd [expr {$t < 3e-6 ? $supply : [level $t {8e-6 28e-6}]}]
    if {$t < 28.27e-6} {
        set line [sleeping_line $t]
    } else {
        set x [expr {$t - 28.27e-6}]
        set shape [expr {$held / ($held - $tau) * (exp(-$x / $held) - exp(-$x / $tau))}]
        set line [expr {$final + $start * exp(-$x / $tau) + $step * $shape}]
    }
    set rel [level $t {3.82e-6 8e-6 28.27e-6 1}]
    set ready [level $t {5e-6 8e-6 29e-6 1}]
    set bias [level $t {3.05e-6 8e-6 28.05e-6 1}]
    set out [level $t {3.8e-6 8e-6 28.25e-6 1}]
    set ok [level $t {3.55e-6 8e-6 28.13e-6 1}]
    set settled [level $t {4e-6 8e-6 28.3e-6 1}]
    set settle [level $t {3.7e-6 8e-6 28.17e-6 1}]
    lappend rows [list $t $line $pd $rel $ready $bias $out $ok $por $settled $settle $supply]
}
set header "time v(line) v(pd) v(rel_amp) v(ready) v(en_bias) v(out_en) v(bias_ok) v(por_n) v(settled) v(en_settle) v(vdd)"
write_case model_wake_known.txt $header $rows

# the same, then PD high from 29.6 us and a wake from 31 us whose line is far off, which the
# fit must leave alone: it reads the second PD fall's wake up to the next PD rise
set later $rows
for {set k 1} {$k <= 250} {incr k} {
    set t [expr {29.5e-6 + $k * 10e-9}]
    set x [expr {$t - 28.27e-6}]
    set shape [expr {$held / ($held - $tau) * (exp(-$x / $held) - exp(-$x / $tau))}]
    set line [expr {$final + $start * exp(-$x / $tau) + $step * $shape}]
    set pd [expr {($t >= 29.6e-6 && $t < 31e-6) ? 1.2 : 0.0}]
    set on [expr {$t < 29.6e-6 || $t >= 31.2e-6 ? 1.2 : 0.0}]
    if {$t >= 29.6e-6} {
        set line 0.9
    }
    lappend later [list $t $line $pd $on $on $on $on $on 1.2 $on $on 1.2]
}
write_case model_wake_third.txt $header $later

# the first 10 us alone, with one PD fall, and the same without por_n, which must fail
set early {}
set missing {}
foreach row $rows {
    if {[lindex $row 0] < 10e-6} {
        lappend early $row
        lappend missing [lreplace $row 8 8]
    }
}
write_case model_wake_one_fall.txt $header $early
write_case model_wake_no_por.txt [string map {" v(por_n)" ""} $header] $missing

# a row cut short, as from a disk that filled up, which must fail
set channel [open [file join $folder model_wake_garbled.txt] w]
puts $channel " $header"
foreach row [lrange $early 0 150] {
    puts $channel [join $row " "]
}
puts $channel "1.51e-06 0.7505 1.2 0.0 0.0 0.0"
close $channel
