#!/usr/bin/env tclsh
# Yosys gate netlist to a SPICE subcircuit of sg13g2_stdcell instances
#
# usage: tclsh syn/v2spice.tcl ?-header? NETLIST.v OUTPUT.spice
# The kit cells' SPICE port order is read from
# $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice.
# With -header, cells whose instance name starts with u_aon_ run from VDD and
# every other cell from vdds, behind a PMOS header whose gate is the PD port.
# Without it every cell runs from VDD.

proc fail {message} {
    puts stderr "v2spice: $message"
    exit 1
}

set with_header 0
if {[lindex $argv 0] eq "-header"} {
    set with_header 1
    set argv [lrange $argv 1 end]
}
if {[llength $argv] != 2} {
    fail "usage: tclsh v2spice.tcl ?-header? NETLIST.v OUTPUT.spice"
}
lassign $argv netlist_file output_file
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set kit_spice [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# kit port order
set kit_ports [dict create]
foreach line [split [read_text $kit_spice] "\n"] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell ports]} {
        dict set kit_ports $cell [regexp -all -inline {\S+} $ports]
    }
}
if {[dict size $kit_ports] == 0} {
    fail "no .subckt found in $kit_spice"
}

# statements of the gate netlist
set text [read_text $netlist_file]
regsub -all {/\*.*?\*/} $text " " text
regsub -all {//[^\n]*} $text " " text
set text [string trim $text]

# Escaped identifiers end at white space and may hold any character, so
# they are swapped for plain tokens before the statements are split.
set escaped [dict create]
set plain ""
while {[regexp -indices {\\(\S+)} $text whole name]} {
    set token "__escaped[dict size $escaped]__"
    dict set escaped $token [string range $text {*}$name]
    append plain [string range $text 0 [expr {[lindex $whole 0] - 1}]] $token
    set text [string range $text [expr {[lindex $whole 1] + 1}] end]
}
append plain $text

proc net_name {token} {
    global escaped
    set token [string trim $token]
    if {[dict exists $escaped $token]} {
        set token [dict get $escaped $token]
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*(\[[0-9]+\])?$} $token]} {
        fail "unsupported connection '$token'"
    }
    return $token
}

set module ""
set ports {}
set instances {}
set aliases [dict create]
set declared [dict create]

foreach statement [split $plain ";"] {
    set statement [string trim [regsub -all {\s+} $statement " "]]
    if {$statement eq ""} continue
    if {[regexp {^endmodule\s*(.*)$} $statement -> rest]} {
        set statement [string trim $rest]
        if {$statement eq ""} continue
    }
    if {[regexp {^module (\S+) ?\((.*)\)$} $statement -> name port_list]} {
        if {$module ne ""} {
            fail "more than one module in $netlist_file"
        }
        set module $name
        foreach port [split $port_list ","] {
            lappend ports [net_name $port]
        }
    } elseif {[regexp {^(input|output|wire) (\S+)$} $statement -> kind name]} {
        dict set declared [net_name $name] $kind
    } elseif {[regexp {^(input|output|wire) \[} $statement]} {
        fail "vector declaration not supported: $statement"
    } elseif {[regexp {^assign (\S+) = (\S+)$} $statement -> left right]} {
        dict set aliases [net_name $left] [net_name $right]
    } elseif {[regexp {^(\S+) (\S+) ?\((.*)\)$} $statement -> cell instance body]} {
        if {![dict exists $kit_ports $cell]} {
            fail "cell $cell is not in the kit's SPICE library"
        }
        set pins [dict create]
        foreach connection [split $body ","] {
            set connection [string trim $connection]
            if {![regexp {^\.(\w+) ?\((.*)\)$} $connection -> pin net]} {
                fail "cannot parse connection '$connection' of $instance"
            }
            if {[string trim $net] eq ""} {
                dict set pins $pin ""
            } else {
                dict set pins $pin [net_name $net]
            }
        }
        lappend instances [list $cell [net_name $instance] $pins]
    } else {
        fail "cannot parse statement '$statement'"
    }
}
if {$module eq ""} {
    fail "no module in $netlist_file"
}

# assign aliases, resolved onto the port name where one side is a port
proc resolve {net} {
    global aliases ports
    set seen {}
    while {[dict exists $aliases $net] && $net ni $ports} {
        if {$net in $seen} {
            fail "assign loop at $net"
        }
        lappend seen $net
        set net [dict get $aliases $net]
    }
    return $net
}
foreach {left right} $aliases {
    if {$left in $ports && $right in $ports} {
        fail "port $left is assigned from port $right"
    }
    if {$right in $ports && $left ni $ports} {
        dict set aliases $left $right
    } elseif {$left in $ports} {
        # the port takes over the internal net
        if {[dict exists $aliases $right] && [dict get $aliases $right] in $ports} {
            fail "ports [dict get $aliases $right] and $left share net $right"
        }
        dict unset aliases $left
        dict set aliases $right $left
    }
}

# SPICE node names
set node_of [dict create]
set node_used [dict create VDD - VSS - vdds -]
proc node {net} {
    global node_of node_used ports
    set net [resolve $net]
    if {[dict exists $node_of $net]} {
        return [dict get $node_of $net]
    }
    set node [string map {[ _ ] ""} $net]
    if {$net ni $ports} {
        set node "n_$node"
    }
    if {[dict exists $node_used $node]} {
        fail "node name $node of net $net is taken"
    }
    dict set node_used $node $net
    dict set node_of $net $node
    return $node
}
foreach port $ports {
    if {![dict exists $declared $port]} {
        fail "port $port has no direction"
    }
    node $port
}

# instance lines
set lines {}
set instance_names [dict create]
foreach item $instances {
    lassign $item cell instance pins
    set name "x[string map {[ _ ] "" $ _} $instance]"
    if {[dict exists $instance_names $name]} {
        fail "instance name $name is taken"
    }
    dict set instance_names $name -
    set kit_pin_list [dict get $kit_ports $cell]
    foreach pin [dict keys $pins] {
        if {$pin ni $kit_pin_list} {
            fail "pin $pin of $instance is not a port of $cell"
        }
    }
    set line $name
    set supply [expr {!$with_header || [string match u_aon_* $instance] ? "VDD" : "vdds"}]
    foreach pin $kit_pin_list {
        if {$pin eq "VDD"} {
            append line " $supply"
        } elseif {$pin eq "VSS"} {
            append line " VSS"
        } elseif {[dict exists $pins $pin] && [dict get $pins $pin] ne ""} {
            append line " [node [dict get $pins $pin]]"
        } elseif {[regexp {^(Q|Q_N|X|Y|Z|GCLK|L_HI|L_LO)$} $pin]} {
            append line " n_open_${name}_$pin"
        } else {
            fail "input $pin of $instance is not connected"
        }
    }
    append line " $cell"
    lappend lines $line
}

# every port must reach a cell
set reached [dict create]
foreach line $lines {
    foreach word [lrange $line 1 end-1] {
        dict set reached $word -
    }
}
foreach port $ports {
    if {![dict exists $reached [node $port]]} {
        fail "port $port reaches no cell"
    }
}
if {$with_header && ![dict exists $reached PD]} {
    fail "no port PD for the header gate"
}

# header and decoupling of vdds
# PD high turns the header off. The header is short-channel, because a longer
# one has a lower threshold in this kit and leaks more, and wide enough that a
# clock edge droops vdds by little; the decap cells hold vdds across the edge.
if {$with_header} {
    lappend lines "xheader vdds PD VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1"
    foreach index {1 2 3 4} {
        lappend lines "xdecap_vdds$index vdds VSS sg13g2_decap_8"
    }
}

set channel [open $output_file w]
puts $channel "* Generated by syn/v2spice.tcl from [file tail $netlist_file], do not edit"
puts $channel ".subckt $module VDD VSS [join [lmap port $ports {node $port}] " "]"
foreach line $lines {
    puts $channel $line
}
puts $channel ".ends $module"
close $channel
puts "v2spice: $module, [llength $lines] cells, [llength $ports] ports written to $output_file"
