# Fits of the real-number model's parameters from the model bench's ngspice traces and logs

namespace eval model_fit {
    variable pi 3.14159265358979
}

# traces
# A trace is what ngspice's wrdata writes with wr_singlescale and wr_vecnames: one header line
# of names, then one row of numbers for each time point.
proc model_fit::read_trace {path required} {
    if {![file readable $path]} {
        error "trace $path is missing"
    }
    set channel [open $path r]
    set lines {}
    foreach line [split [string trim [read $channel]] \n] {
        if {![string match #* $line]} {
            lappend lines $line
        }
    }
    close $channel
    set names [lindex $lines 0]
    if {[lindex $names 0] ne "time"} {
        error "trace $path has no header line starting with time"
    }
    foreach name $required {
        if {[lsearch -exact $names $name] < 0} {
            error "trace $path has no column $name"
        }
    }
    set width [llength $names]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set previous -1e30
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != $width} {
            error "trace $path: a row has [llength $line] values, the header $width"
        }
        foreach name $names value $line {
            if {![string is double -strict $value] || $value != $value} {
                error "trace $path: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
        set now [lindex $line 0]
        if {$now < $previous} {
            error "trace $path: time runs backwards at $now"
        }
        set previous $now
    }
    if {[llength [dict get $columns time]] < 100} {
        error "trace $path has fewer than 100 rows"
    }
    return $columns
}

# index of the last sample at or before t
proc model_fit::locate {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t <= [lindex $times 0]} { return 0 }
    if {$t >= [lindex $times $high]} { return $high }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc model_fit::value_at {trace name t} {
    set times [dict get $trace time]
    set values [dict get $trace $name]
    set count [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "$name is asked for at $t, outside the trace"
    }
    set i [locate $times $t]
    if {$i >= $count - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $i]
    set t1 [lindex $times [expr {$i + 1}]]
    set v0 [lindex $values $i]
    set v1 [lindex $values [expr {$i + 1}]]
    if {$t1 <= $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# first crossing of level after t_from, rising or falling, interpolated
proc model_fit::crossing {trace name level direction t_from {t_to 1e30}} {
    set times [dict get $trace time]
    set values [dict get $trace $name]
    set start [locate $times $t_from]
    set count [llength $times]
    for {set i $start} {$i < $count - 1} {incr i} {
        set t0 [lindex $times $i]
        set t1 [lindex $times [expr {$i + 1}]]
        if {$t1 <= $t_from} continue
        if {$t0 > $t_to} break
        set v0 [lindex $values $i]
        set v1 [lindex $values [expr {$i + 1}]]
        if {($direction eq "rise" && $v0 < $level && $v1 >= $level)
            || ($direction eq "fall" && $v0 > $level && $v1 <= $level)} {
            set t [expr {$t0 + ($level - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
            if {$t >= $t_from && $t <= $t_to} {
                return $t
            }
        }
    }
    error "$name never crosses $level ($direction) after $t_from"
}

# every crossing of level, rising or falling
proc model_fit::crossings {trace name level direction} {
    set found {}
    set t -1e30
    while {![catch {crossing $trace $name $level $direction $t} next]} {
        lappend found $next
        set t [expr {$next + 1e-12}]
    }
    return $found
}

# time average over a span, trapezoids
proc model_fit::mean_over {trace name t_from t_to} {
    set step [expr {($t_to - $t_from) / 400.0}]
    set sum 0.0
    for {set k 0} {$k <= 400} {incr k} {
        set weight [expr {($k == 0 || $k == 400) ? 0.5 : 1.0}]
        set sum [expr {$sum + $weight * [value_at $trace $name [expr {$t_from + $k * $step}]]}]
    }
    return [expr {$sum / 400.0}]
}

# slew
# Each step's rate is taken between 20% and 80% of its swing, the mean rate that sets
# when a large recovery ends. The peak rate over a few ns reads two to three times higher.
proc model_fit::slew {trace} {
    set source_high [lindex [lsort -real [dict get $trace v(tap_source)]] end]
    set source_low [lindex [lsort -real [dict get $trace v(tap_source)]] 0]
    set middle [expr {($source_high + $source_low) / 2.0}]
    if {$source_high - $source_low < 0.05} {
        error "slew trace: the tap source does not step"
    }
    set t_down [crossing $trace v(tap_source) $middle fall 0]
    set t_up [crossing $trace v(tap_source) $middle rise $t_down]
    set t_end [lindex [dict get $trace time] end]
    set result [dict create]
    foreach {direction t_step t_next} [list down $t_down $t_up up $t_up $t_end] {
        set start [value_at $trace v(line) [expr {$t_step - 10e-9}]]
        set stop [value_at $trace v(line) [expr {$t_next - 10e-9}]]
        set swing [expr {$stop - $start}]
        if {abs($swing) < 0.1} {
            error "slew trace: LINE moves only [format %.3f $swing] V on the $direction step"
        }
        if {($direction eq "down") != ($swing < 0)} {
            error "slew trace: LINE moves the wrong way on the $direction step"
        }
        set edge [expr {$swing > 0 ? "rise" : "fall"}]
        set t20 [crossing $trace v(line) [expr {$start + 0.2 * $swing}] $edge $t_step $t_next]
        set t80 [crossing $trace v(line) [expr {$start + 0.8 * $swing}] $edge $t20 $t_next]
        dict set result slew_${direction}_v_per_us [expr {0.6 * abs($swing) / ($t80 - $t20) * 1e-6}]
    }
    return $result
}

# shape of the held state's excursion of LINE for a unit disturbance, and the time of its peak
proc model_fit::held_shape {t held tau} {
    if {abs($held - $tau) < 1e-3 * $tau} {
        return [expr {$t / $tau * exp(-$t / $tau)}]
    }
    return [expr {$held / ($held - $tau) * (exp(-$t / $held) - exp(-$t / $tau))}]
}

proc model_fit::held_peak {held tau} {
    if {abs($held - $tau) < 1e-3 * $tau} {
        return $tau
    }
    return [expr {$held * $tau * log($held / $tau) / ($held - $tau)}]
}

# wake
# The run has power-up with PD high, a cold wake, power-down and a warm wake, which is the
# one fitted. Each switching event of that wake is read as a step of LINE, the sleep before
# it as a leakage current, and the recovery after rel_amp as the held state's disturbance.
# A PD rise after the fitted wake ends its window, so that a later wake can be left for the
# comparison. tap is the tap source's voltage.
proc model_fit::wake {trace vdd fu_mhz dc_gain_db tap line_pf} {
    variable pi
    set half [expr {$vdd / 2.0}]
    set result [dict create]

    # edges
    set falls [crossings $trace v(pd) $half fall]
    if {[llength $falls] < 2} {
        error "wake trace: PD falls [llength $falls] times, a cold and a warm wake need 2"
    }
    set t_cold [lindex $falls 0]
    set t_warm [lindex $falls 1]
    set t_entry -1
    set t_end [lindex [dict get $trace time] end]
    foreach t [crossings $trace v(pd) $half rise] {
        if {$t > $t_cold && $t < $t_warm} {
            set t_entry $t
        }
        if {$t > $t_warm && $t - 10e-9 < $t_end} {
            set t_end [expr {$t - 10e-9}]
        }
    }
    if {$t_entry < 0} {
        error "wake trace: no PD rise between the cold and the warm wake"
    }

    # power-on reset, at the supply where por_n passes half the final supply
    set t_por [crossing $trace v(por_n) $half rise 0 $t_cold]
    dict set result por_v [value_at $trace v(vdd) $t_por]

    # bias and sequence
    set t_bias_cold [crossing $trace v(en_bias) $half rise $t_cold $t_entry]
    set t_ok_cold [crossing $trace v(bias_ok) $half rise $t_bias_cold $t_entry]
    set t_bias [crossing $trace v(en_bias) $half rise $t_warm $t_end]
    set t_ok [crossing $trace v(bias_ok) $half rise $t_bias $t_end]
    set t_settle [crossing $trace v(en_settle) $half rise $t_warm $t_end]
    set t_out [crossing $trace v(out_en) $half rise $t_warm $t_end]
    set t_rel [crossing $trace v(rel_amp) $half rise $t_warm $t_end]
    if {!($t_bias < $t_settle && $t_settle < $t_out && $t_out < $t_rel)} {
        error "wake trace: the warm wake's en_bias, en_settle, out_en and rel_amp are out of order"
    }
    dict set result bias_ok_cold_ns [expr {($t_ok_cold - $t_bias_cold) * 1e9}]
    dict set result bias_ok_ns [expr {($t_ok - $t_bias) * 1e9}]
    dict set result wake_delay_ns [expr {($t_rel - $t_warm) * 1e9}]

    # final value and offset
    if {$t_end - $t_rel < 600e-9} {
        error "wake trace: less than 600 ns after rel_amp"
    }
    set final [mean_over $trace v(line) [expr {$t_end - 200e-9}] $t_end]
    set gain [expr {pow(10.0, $dc_gain_db / 20.0)}]
    dict set result final_v $final
    dict set result offset_mv [expr {($final - $tap * $gain / (1.0 + $gain)) * 1e3}]

    # sleep: an entry step, then a leak read over the second half
    set line_before [value_at $trace v(line) [expr {$t_entry - 10e-9}]]
    set t_middle [expr {($t_entry + $t_warm) / 2.0}]
    set line_middle [value_at $trace v(line) $t_middle]
    set t_last [expr {$t_warm - 10e-9}]
    set line_last [value_at $trace v(line) $t_last]
    set slope [expr {($line_last - $line_middle) / ($t_last - $t_middle)}]
    dict set result leak_na [expr {$slope * $line_pf * 1e-12 * 1e9}]
    dict set result entry_step_mv [expr {($line_middle - $line_before - $slope * ($t_middle - $t_entry)) * 1e3}]
    dict set result droop_mv [expr {([value_at $trace v(line) $t_warm] - $line_before) * 1e3}]

    # warm wake events
    set line_settle [value_at $trace v(line) [expr {$t_settle - 2e-9}]]
    set line_out [value_at $trace v(line) [expr {$t_out - 2e-9}]]
    set line_rel [value_at $trace v(line) $t_rel]
    dict set result settle_kick_mv [expr {($line_out - $line_settle - $slope * ($t_out - $t_settle)) * 1e3}]
    dict set result leg_step_mv [expr {($line_rel - $line_out) * 1e3}]

    # held state
    # After rel_amp the follower is taken to chase final plus a disturbance D exp(-t/held),
    # through its pole at fu. The largest excursion of the recovery beyond what the pole alone
    # gives sets the size of D for each trial time constant, because that excursion decides
    # when LINE last enters the 1 mV band, and the time constant is the one that fits 800 ns
    # of the recovery best on a 1 ns grid.
    set tau [expr {1.0 / (2.0 * $pi * $fu_mhz * 1e6)}]
    set error_start [expr {$line_rel - $final}]
    set span [expr {min(800e-9, $t_end - 200e-9 - $t_rel)}]
    set samples {}
    set y_peak 0.0
    for {set k 1} {$k * 1e-9 <= $span} {incr k} {
        set t [expr {$k * 1e-9}]
        set error [expr {[value_at $trace v(line) [expr {$t_rel + $t}]] - $final}]
        set y [expr {$error - $error_start * exp(-$t / $tau)}]
        lappend samples $t $y
        if {abs($y) > abs($y_peak)} {
            set y_peak $y
        }
    }
    set best {}
    for {set j 0} {$j <= 120} {incr j} {
        set held [expr {5e-9 * pow(400.0, $j / 120.0)}]
        set step [expr {$y_peak / [model_fit::held_shape [model_fit::held_peak $held $tau] $held $tau]}]
        set residual 0.0
        foreach {t y} $samples {
            set residual [expr {$residual + ($y - $step * [model_fit::held_shape $t $held $tau]) ** 2}]
        }
        if {$best eq "" || $residual < [lindex $best 0]} {
            set best [list $residual $step $held]
        }
    }
    dict set result held_step_mv [expr {[lindex $best 1] * 1e3}]
    dict set result held_ns [expr {[lindex $best 2] * 1e9}]
    dict set result held_rms_mv [expr {sqrt([lindex $best 0] / ([llength $samples] / 2)) * 1e3}]
    return $result
}

# figures printed by an ngspice log as "name = number"
proc model_fit::figures {path names} {
    if {![file readable $path]} {
        error "log $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach name $names {
        set values [regexp -all -inline -line "^$name = (\\S+)\$" $text]
        if {[llength $values] == 0} {
            error "$path prints no $name"
        }
        set value [lindex $values end]
        if {![string is double -strict $value] || $value != $value} {
            error "$path prints $name = $value, not a number"
        }
        dict set result $name $value
    }
    return $result
}
