# Drawing procedures shared by the gen_sulva_*.tcl schematic scripts

namespace eval draw {
    namespace export device port note wire rail order write
    variable devices {}
    variable pins
    variable wires {}
    variable ports {}
    variable texts {}
    variable order {}
}

# pin offsets of the unrotated symbols
array set draw::offset {
    nmos {D {20 -30} G {-20 0} S {20 30} B {20 0}}
    pmos {D {20 30} G {-20 0} S {20 -30} B {20 0}}
    rppd {P {0 -30} M {0 30}}
    cmim {PLUS {0 -30} MINUS {0 30}}
    capa {P {0 -30} M {0 30}}
}
array set draw::symbol {
    nmos sg13g2_pr/sg13_lv_nmos.sym
    pmos sg13g2_pr/sg13_lv_pmos.sym
    rppd sg13g2_pr/rppd.sym
    cmim sg13g2_pr/cap_cmim.sym
    capa capa.sym
}

# instance attributes, as the netlist needs them
proc draw::attributes {name kind size} {
    set ng 1
    foreach item $size {
        set key [lindex [split $item =] 0]
        set [string map {- _} $key] [join [lrange [split $item =] 1 end] =]
    }
    switch $kind {
        nmos - pmos {
            return "name=$name l=$l w=$w ng=$ng m=1 model=sg13_lv_$kind spiceprefix=X"
        }
        rppd {
            # the kit symbol's value expression with b=0 and m=1, evaluated here so the
            # picture shows a number
            set ohms [expr {70.0e-6 / [unit $w] + 260.0 * [unit $l] / ([unit $w] + 6.0e-9)}]
            return "name=$name w=$w l=$l model=rppd body=VSS spiceprefix=X b=0 m=1 value=[format %.3gk [expr {$ohms / 1e3}]]"
        }
        cmim {
            return "name=$name model=cap_cmim w=$w l=$l m=1 spiceprefix=X"
        }
        capa {
            return "name=$name m=1 value=$value footprint=1206 device=\\\"estimated wire load\\\""
        }
    }
}

proc draw::unit {value} {
    if {[regexp {^([0-9.eE+-]+)u$} $value -> number]} { return [expr {$number * 1e-6}] }
    return [expr {$value}]
}

# rotation and flip as xschem applies them: flip first, then quarter turns clockwise
proc draw::transform {dx dy rot flip} {
    if {$flip} { set dx [expr {-$dx}] }
    switch $rot {
        0 { return [list $dx $dy] }
        1 { return [list [expr {-$dy}] $dx] }
        2 { return [list [expr {-$dx}] [expr {-$dy}]] }
        3 { return [list $dy [expr {-$dx}]] }
    }
}

# device NAME KIND {X Y ?ROT? ?FLIP?} SIZE NETS REASON
proc draw::device {name kind place size nets reason} {
    variable devices
    variable pins
    lassign [concat $place 0 0] x y rot flip
    lappend devices [list $name $kind $x $y $rot $flip $size $reason]
    foreach {pin offset} $draw::offset($kind) net $nets {
        lassign [transform {*}$offset $rot $flip] dx dy
        set pins($name.$pin) [list [expr {$x + $dx}] [expr {$y + $dy}] $net $dx]
    }
}

# port NAME TYPE X Y: an ipin, opin or iopin, which also labels its net
proc draw::port {name type x y} {
    variable ports
    variable pins
    lappend ports [list $name $type $x $y]
    set pins(port.$name) [list $x $y $name 0]
}

proc draw::note {x y string {size 0.3}} {
    variable texts
    lappend texts [list $x $y $string $size]
}

# point of a path element: NAME.PIN or {X Y}
proc draw::point {element} {
    variable pins
    if {[llength $element] == 2} { return $element }
    if {![info exists pins($element)]} { error "no pin $element" }
    return [lrange $pins($element) 0 1]
}

# wire ELEMENT ELEMENT ...: a path, with an L bend (horizontal first) where two points
# are not aligned; a leading | on an element bends vertically first into it
proc draw::wire {args} {
    variable wires
    set path {}
    set last {}
    foreach element $args {
        set vertical 0
        if {[string index $element 0] eq "|"} {
            set vertical 1
            set element [string range $element 1 end]
        }
        set here [point $element]
        if {$last ne {}} {
            lassign $last x0 y0
            lassign $here x1 y1
            if {$x0 != $x1 && $y0 != $y1} {
                if {$vertical} { lappend path [list $x0 $y1] } else { lappend path [list $x1 $y0] }
            }
        }
        lappend path $here
        set last $here
    }
    lappend wires $path
}

# rail NET Y X0 X1 PIN...: a supply line with a drop to each pin
proc draw::rail {net y x0 x1 args} {
    variable wires
    lappend wires [list [list $x0 $y] [list $x1 $y]]
    foreach pin $args {
        lassign [point $pin] x
        wire [list $x $y] $pin
    }
}

# tracing: union of every wire segment, pin and port that touch
# The script stops where a drawn net disagrees with the device table. Every pin that no wire
# reaches gets a label, and each wired net one label with its name, so the netlist keeps the
# table's net names, which the layout's LVS and the benches use.
proc draw::on_segment {point a b} {
    lassign $point x y
    lassign $a xa ya
    lassign $b xb yb
    if {$xa == $xb} {
        return [expr {$x == $xa && $y >= min($ya, $yb) && $y <= max($ya, $yb)}]
    }
    return [expr {$y == $ya && $x >= min($xa, $xb) && $x <= max($xa, $xb)}]
}

proc draw::find {item} {
    variable parent
    while {$parent($item) ne $item} { set item $parent($item) }
    return $item
}

proc draw::join_items {a b} {
    variable parent
    set parent([find $a]) [find $b]
}

proc draw::trace {} {
    variable wires
    variable pins
    variable parent
    array unset parent
    set segments {}
    foreach path $wires {
        foreach a [lrange $path 0 end-1] b [lrange $path 1 end] {
            set id s[llength $segments]
            lappend segments [list $id $a $b]
            set parent($id) $id
        }
    }
    foreach pin [array names pins] { set parent($pin) $pin }

    # segment ends on other segments, pins on segments, pins on pins
    foreach s $segments {
        lassign $s id a b
        foreach t $segments {
            lassign $t other c d
            if {$id eq $other} continue
            if {[on_segment $a $c $d] || [on_segment $b $c $d]} { join_items $id $other }
        }
        foreach pin [array names pins] {
            if {[on_segment [lrange $pins($pin) 0 1] $a $b]} { join_items $id $pin }
        }
    }
    set names [array names pins]
    foreach pin $names {
        foreach other $names {
            if {$pin ne $other && [lrange $pins($pin) 0 1] eq [lrange $pins($other) 0 1]} {
                join_items $pin $other
            }
        }
    }

    # every group carries exactly one net of the device table
    array set group_nets {}
    foreach pin $names {
        set root [find $pin]
        set net [lindex $pins($pin) 2]
        if {![info exists group_nets($root)] || $net ni $group_nets($root)} {
            lappend group_nets($root) $net
        }
    }
    set faults {}
    foreach root [array names group_nets] {
        if {[llength $group_nets($root)] > 1} {
            lappend faults "nets drawn together: [join [lsort $group_nets($root)] {, }]"
        }
    }
    if {[llength $faults]} { error [join $faults \n] }

    # one label for each group that no port names: on a lone pin, or on the first pin of a net
    set labels {}
    foreach root [array names group_nets] {
        set members {}
        set has_port 0
        foreach pin $names {
            if {[find $pin] ne $root} continue
            if {[string match port.* $pin]} { set has_port 1 }
            lappend members $pin
        }
        if {!$has_port} { lappend labels [lindex [lsort -dictionary $members] 0] }
    }
    return $labels
}

# order NAME...: the order in which the devices are written, and so netlisted
proc draw::order {args} {
    variable order $args
}

# write FILE TITLE: the schematic, after tracing it
proc draw::write {file title} {
    variable devices
    variable order
    variable pins
    variable ports
    variable texts
    variable wires
    set labels [trace]

    set out "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append out "T {$title} -400 -800 0 0 0.5 0.5 {}\n"
    foreach entry $texts {
        lassign $entry x y string size
        append out "T {$string} $x $y 0 0 $size $size {}\n"
    }

    # devices in netlist order, each with its reason to the right of its parameters
    set sorted {}
    foreach name $order {
        set index [lsearch -index 0 $devices $name]
        if {$index < 0} { error "no device $name to order" }
        lappend sorted [lindex $devices $index]
    }
    if {[llength $sorted] != [llength $devices]} { error "the order names [llength $sorted] of [llength $devices] devices" }
    foreach entry $sorted {
        lassign $entry name kind x y rot flip size reason
        append out "C {$draw::symbol($kind)} $x $y $rot $flip {[attributes $name $kind $size]}\n"
        if {$reason ne ""} {
            set side [expr {($kind in {nmos pmos} && $flip) ? -175 : 75}]
            if {$kind ni {nmos pmos} && $rot % 2} { set side 40 }
            append out "T {[wrap $reason 26]} [expr {$x + $side}] [expr {$y - 28}] 0 0 0.16 0.16 {layer=8}\n"
        }
    }

    foreach entry $ports {
        lassign $entry name type x y
        append out "C {$type.sym} $x $y 0 0 {name=p_$name lab=$name}\n"
    }

    # wires, then the labels
    foreach path $wires {
        foreach a [lrange $path 0 end-1] b [lrange $path 1 end] {
            if {$a ne $b} { append out "N [join $a] [join $b] {}\n" }
        }
    }
    set count 0
    foreach pin [lsort -dictionary $labels] {
        lassign $pins($pin) x y net dx
        incr count
        set flip [expr {$dx >= 0 ? 1 : 0}]
        append out "C {lab_pin.sym} $x $y 0 $flip {name=l$count sig_type=std_logic lab=$net}\n"
    }
    set channel [open $file w]
    puts -nonewline $channel $out
    close $channel
}

proc draw::wrap {string width} {
    set lines {}
    set line ""
    foreach word $string {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    return [join $lines \n]
}
