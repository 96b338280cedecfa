#!/usr/bin/env tclsh
# Saturation margins of the amplifier from the headroom deck's device listing:
# tclsh benches/headroom_margins.tcl ?CELLS LOG?  (default: cells.spice and run.log in $SIGNOFF_DIR)
# Devices are found by model and nets, so the schematic and the extracted core both serve;
# a device drawn as several pieces counts by its worst piece.

proc fail {message} {
    puts "headroom_error: $message"
    exit 1
}

# role, model, gate, drain and source (either way round)
set roles {
    cascode1  sg13_lv_nmos cas  tail1 tm1
    pair      sg13_lv_nmos inp  d1    fbr
    pair_diode sg13_lv_nmos inn g1    fbl
    load      sg13_lv_pmos g1   d1    mr
    tail2     sg13_lv_pmos vbp  tail2 vdd
    pair2     sg13_lv_pmos nrep d2    tail2
    load2     sg13_lv_nmos g2   d2    s78
    m10       sg13_lv_pmos n1   x10   m10
    m11       sg13_lv_nmos n2   x11   vss
}
set path xcore.xota

if {[llength $argv] == 2} {
    lassign $argv cells_path log_path
} elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
    set cells_path [file join $env(SIGNOFF_DIR) cells.spice]
    set log_path [file join $env(SIGNOFF_DIR) run.log]
} else {
    fail "usage: headroom_margins.tcl ?CELLS LOG?"
}
foreach file [list $cells_path $log_path] {
    if {![file readable $file]} {
        fail "cannot read $file"
    }
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# instances of sulva_ota, continuation lines joined
set text [string tolower [regsub -all {\n\+} [read_text $cells_path] " "]]
if {![regexp {\n\.subckt sulva_ota [^\n]*\n(.*?)\n\.ends} $text -> body]} {
    fail "no sulva_ota in $cells_path"
}
set devices {}
foreach line [split $body \n] {
    if {[regexp {^x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sg13_lv_[np]mos)\y} $line -> name drain gate source model]} {
        lappend devices [list x$name $model $gate $drain $source]
    }
}

# listing of 'show n : vds vsat', three devices to a block; other OSDI devices read '?'
array set margin {}
set names {}
foreach line [split [read_text $log_path] \n] {
    if {[regexp {^\s+device\s+(.*)$} $line -> list]} {
        set names {}
        foreach entry $list {
            if {![regexp "^n\\.[string map {. \\.} $path]\\.(\[^.\]+)\\." $entry -> instance]} {
                set instance ""
            }
            lappend names $instance
        }
    } elseif {[regexp {^\s+vsat\s+(.*)$} $line -> list]} {
        if {[llength $list] != [llength $names]} {
            fail "a vsat line does not match its device line"
        }
        foreach instance $names value $list {
            if {$instance ne ""} {
                set margin($instance) $value
            }
        }
    }
}

set worst ""
set report {}
foreach {role model gate drain source} $roles {
    set found {}
    foreach device $devices {
        lassign $device instance device_model device_gate device_drain device_source
        if {$device_model ne $model || $device_gate ne $gate} {
            continue
        }
        if {[lsort [list $device_drain $device_source]] ne [lsort [list $drain $source]]} {
            continue
        }
        if {![info exists margin($instance)]} {
            fail "no vsat listed for $instance ($role)"
        }
        if {![string is double -strict $margin($instance)]} {
            fail "vsat of $instance ($role) is '$margin($instance)'"
        }
        lappend found [expr {$margin($instance) / 1e-3}]
    }
    if {[llength $found] == 0} {
        fail "no device for $role ($model, gate $gate, $drain to $source)"
    }
    set value [tcl::mathfunc::min {*}$found]
    lappend report [format "margin_%s_mv = %.3f" $role $value]
    if {$worst eq "" || $value < $worst} {
        set worst $value
    }
}
lappend report [format "headroom_min_mv = %.3f" $worst]
puts [join $report \n]
