#!/usr/bin/env tclsh
# Known-answer tests of benches/headroom_margins.tcl on listings in tests/cases/headroom

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set cases tests/cases/headroom

proc run {cells log} {
    set status 0
    if {[catch {exec tclsh benches/headroom_margins.tcl $::cases/$cells $::cases/$log 2>@1} output]} {
        set status 1
    }
    return [list $status $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return none
}

source [file join $root tests check.tcl]

# the pair's second piece is the worse one, and the stage-2 tail the worst role
lassign [run cells.spice run.log] status output
check headroom_known {$status == 0 && [figure $output margin_pair_mv] == 45.0 && [figure $output margin_m11_mv] == 340.0 && [figure $output headroom_min_mv] == -58.0}

# the first piece is the worse one, and the pair's diode side the worst role
lassign [run cells.spice run_swapped.log] status output
check headroom_swapped {$status == 0 && [figure $output margin_pair_mv] == 77.0 && [figure $output margin_tail2_mv] == 158.0 && [figure $output headroom_min_mv] == 72.0}

# a role with no device, a garbled value, a short listing and a missing file fail, printing no figure
foreach {name cells log} {
    headroom_no_device cells_no_m11.spice run.log
    headroom_garbled cells.spice run_garbled.log
    headroom_short_listing cells.spice run_short.log
    headroom_no_log cells.spice nowhere.log
} {
    lassign [run $cells $log] status output
    check $name {$status == 1 && [figure $output headroom_min_mv] eq "none" && [figure $output margin_cascode1_mv] eq "none"}
}

puts "headroom: $passed passed, $failed failed"
exit [expr {$failed > 0}]
