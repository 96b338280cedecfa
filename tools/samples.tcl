#!/usr/bin/env tclsh
# Per-sample figures of a mismatch run: tclsh tools/samples.tcl SPEC_DIR BENCH.FIGURE ...

proc fail {message} {
    puts stderr "samples: $message"
    exit 1
}

if {[llength $argv] < 2} {
    fail "usage: samples.tcl SPEC_DIR BENCH.FIGURE ..."
}
set spec_dir [lindex $argv 0]
if {![file isdirectory $spec_dir]} {
    fail "no folder $spec_dir"
}

# figures grouped by bench, in the order given
set benches {}
foreach item [lrange $argv 1 end] {
    if {![regexp {^(\w+)\.(\w+)$} $item -> bench figure]} {
        fail "not BENCH.FIGURE: $item"
    }
    if {$bench ni $benches} {
        lappend benches $bench
    }
    dict lappend figures $bench $figure
}

# sample number of a run folder, nominal first
proc sample_key {folder} {
    if {[regexp {_sample_(\d+)$} $folder -> number]} {
        return $number
    }
    return 0
}

foreach bench $benches {
    set runs [glob -nocomplain -type d -directory [file join $spec_dir $bench] *]
    if {[llength $runs] == 0} {
        fail "no runs of $bench under $spec_dir"
    }
    set runs [lsort -command {apply {{a b} {
        expr {[sample_key [file tail $a]] - [sample_key [file tail $b]]}
    }}} $runs]
    set samples 0
    foreach run $runs {
        set log [file join $run run.log]
        if {![file readable $log]} {
            fail "no run.log in $run"
        }
        set channel [open $log]
        set text [read $channel]
        close $channel
        set row [list $bench [file tail $run]]
        foreach figure [dict get $figures $bench] {
            set values [regexp -all -inline -line "^$figure = (\\S+)\$" $text]
            if {[llength $values] == 0} {
                fail "$figure not printed in $log"
            }
            set value [lindex $values end]
            if {![string is double -strict $value]} {
                fail "$figure = $value is no number in $log"
            }
            lappend row "$figure=$value"
        }
        puts [join $row " "]
        if {[regexp {_sample_\d+$} $run]} {
            incr samples
        }
    }
    puts "$bench: [llength $runs] runs, $samples mismatch samples"
}
