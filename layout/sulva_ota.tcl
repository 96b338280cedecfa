# sulva_ota layout, drawn in Magic batch mode; writes $out_dir/sulva_ota.gds
# Run: magic -dnull -noconsole -rcfile <ihp-sg13g2.magicrc> layout/sulva_ota.tcl

# devices: name, type, total w and l, fingers, nets, all as in the schematic
# Fingers follow the schematic's ng, because a wider finger shifts the
# threshold and with it every mirror ratio, which LVS does not see.
# MOS nets are D G S, passives P M (a MIM's top plate first).
set devices {
    MT1   nmos  6    2     6   {tm1 VBN VSS}
    MT1C  nmos  12   0.5   6   {tail1 cas tm1}
    M1T   nmos  64   0.25  4   {d1 INP fbr}
    M1B   nmos  64   0.13  4   {fbr INP tail1}
    M2T   nmos  64   0.25  4   {g1 INN fbl}
    M2B   nmos  64   0.13  4   {fbl INN tail1}
    M3T   pmos  3    0.5   1   {ml g1 VDD}
    M3B   pmos  3    0.5   1   {g1 g1 ml}
    M4T   pmos  3    0.5   1   {mr g1 VDD}
    M4B   pmos  3    0.5   1   {d1 g1 mr}
    MR    nmos  4    2     4   {trep VBN VSS}
    MRC   nmos  8    0.5   4   {nrd cas trep}
    MRT   pmos  4    0.5   4   {mrep nrd VDD}
    MRB   pmos  4    0.5   4   {nrd nrd mrep}
    MRS   nmos  0.3  2     1   {nrep REL nrd}
    MRSP  pmos  0.3  2     1   {nrep RELB nrd}
    MRQ   nmos  2    0.5   1   {nrep RELB n1}
    MRQP  pmos  2    0.5   1   {nrep REL n1}
    MT2   pmos  80   2     40  {tail2 VBP VDD}
    M5    pmos  80   1     8   {g2 n1 tail2}
    M6    pmos  80   1     8   {d2 nrep tail2}
    M7    nmos  1    2     1   {g2 g2 s78}
    M8    nmos  1    2     1   {d2 g2 s78}
    MS78  nmos  4    0.13  1   {s78 runl VSS}
    M10T  pmos  162  0.5   27  {m10 n1 VDD}
    M10B  pmos  162  0.5   27  {x10 n1 m10}
    M11   nmos  2    0.3   1   {x11 n2 VSS}
    MSP   pmos  24   0.13  4   {OUT OUTENB x10}
    MSN   pmos  20   0.2   4   {x11 OUTENB OUT}
    MH1   nmos  4    0.5   1   {n1 REL d1}
    MH1D  nmos  2    0.5   1   {n1 RELB n1}
    MH2   pmos  4    0.13  1   {n2 RELB h2}
    MH2D  pmos  4    0.13  1   {h2 OUTENB d2}
    MH2T  nmos  0.3  0.13  1   {h2 OUTENB VSS}
    MH2X  pmos  2    0.13  1   {n2 REL n2}
    MH2N  nmos  4    0.13  1   {n2 REL hn}
    MH2ND nmos  4    0.13  1   {hn OUTEN d2}
    MH2NT nmos  0.3  0.13  1   {VDD OUTENB hn}
    MH2NX nmos  2    0.13  1   {n2 RELB n2}
    MCN2  pmos  2.5  2     1   {VDD n2 VDD}
    MCN1  nmos  1.4  1.4   1   {VSS n1 VSS}
    MHL   nmos  4    0.3   1   {fbl REL c1b}
    MHLD  nmos  2    0.3   1   {c1b RELB c1b}
    MHR   nmos  10   0.3   2   {fbr REL c2b}
    MTA   nmos  1    0.5   1   {d1 RELB g1}
    MTAP  pmos  1    0.5   1   {d1 REL g1}
    MTB   nmos  1    0.5   1   {d2 RELB g2}
    MTBP  pmos  1    0.5   1   {d2 REL g2}
    MEP1  pmos  0.5  0.13  1   {ep ENABLE VDD}
    MEP2  pmos  0.5  0.13  1   {runa OUTEN ep}
    MEN1  nmos  0.3  0.13  1   {runa ENABLE VSS}
    MEN2  nmos  0.3  0.13  1   {runa OUTEN VSS}
    MIP   pmos  1    0.13  1   {run runa VDD}
    MIN   nmos  0.5  0.13  1   {run runa VSS}
    MJP   pmos  2    0.13  1   {runb run VDD}
    MJN   nmos  1    0.13  1   {runb run VSS}
    MKP   pmos  0.5  0.13  1   {runl runb VDD}
    MKN   nmos  0.3  0.13  1   {runl runb VSS}
    MGN1  nmos  2    0.13  1   {gmid run VBNC}
    MGN2  nmos  2    0.13  1   {cas run gmid}
    MGNT  pmos  0.3  0.13  1   {gmid run VDD}
    MGNO  nmos  1    0.13  1   {cas runb VSS}
    RC1   rppd  0.5  2.5   1   {c1a c1b}
    RC2   rppd  2    1     1   {c2a c2b}
    CC1   cmim  46   23.7  1   {n2 c1a}
    CC2   cmim  46   78.3  1   {c2a OUT}
    CNR   cmim  46   28.2  1   {nrep VSS}
}

set ports {VDD VSS INP INN OUT VBN VBNC VBP OUTEN OUTENB REL RELB ENABLE}

# rows from the bottom: device type, well or substrate net, units
# Each entry is one unit of a device, so a device's fingers are shared out
# among its entries. A dummy:NAME unit copies NAME and is tied to the row's
# well net. The stage-1 pair is ABBA ABBA in each of its two rows, its load
# is crossed over two rows, and the stage-2 pair is interdigitated.
set rows {
    nmos VSS {dummy:M1B M1B M2B M2B M1B M1B M2B M2B M1B dummy:M1B}
    nmos VSS {dummy:M1T M1T M2T M2T M1T M1T M2T M2T M1T dummy:M1T}
    nmos VSS {MT1 MT1C MR MRC MRS MRQ M7 M8 MS78 M11 MCN1}
    nmos VSS {MH1 MH1D MHL MHLD MHR MTA MTB MH2T MH2ND MH2N MH2NT MH2NX MEN1 MEN2 MIN MJN MKN MGN1 MGN2 MGNO RC1 RC2}
    pmos VDD {dummy:M3T M3T M4T dummy:M3T MRT MRSP MRQP MCN2 MT2}
    pmos VDD {dummy:M4B M4B M3B dummy:M4B MRB MH2 MH2D MH2X MTAP MTBP MT2}
    pmos VDD {M10T M10T M10T MSP MSP MEP1 MEP2 MIP MJP MKP MGNT MT2}
    pmos VDD {M10B M10B M10B MSN MSN MT2}
}

# rows stacked above the capacitors, right of the risers
set rows_right {
    pmos tail2 {dummy:M5 M5 M6 M5 M6 M5 M6 M5 M6 dummy:M6}
}

# The mid nodes of the MH2 stack (h2, at VSS in power-down) and of the NMOS stack
# beside it (hn, near VDD) are filled from d2 at out_en, so their tracks lie
# between the rail and a held bias line, where their swing couples no charge into
# n2 or d2. g2 follows, so that it is kept apart
# from d2, which goes last.
set track_first {h2 hn VBP VBNC g2}

# The control lines swing the full supply at every power-down and wake, so their
# tracks are kept together at the top of each channel, away from n1 and n2.
set track_last {d2 ENABLE OUTEN OUTENB RELB REL}

# The stage-1 mirror gate g1 sets the pole that limits the Cc1 inner loop, so
# it and its stage-1 neighbours rise next to their own devices instead of in the
# bank. They must be nets of the rows on the left only.
set local_risers {g1 d1 fbl fbr}

set pdk $env(PDK_ROOT)/ihp-sg13g2
set out_dir build/layout
file mkdir $out_dir

# grid and paint helpers
proc g {value} {format %.3f [expr {round($value * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# unit counts and finger widths
foreach {name type w l nf nets} $devices {
    set dev($name) [list $type $w $l $nf $nets]
    set count($name) 0
}
foreach {type well units} [concat $rows $rows_right] {
    foreach unit $units {
        if {![string match dummy:* $unit]} {incr count($unit)}
    }
}
foreach name [array names dev] {
    lassign $dev($name) type w l nf nets
    if {$type in {nmos pmos}} {
        if {$count($name) == 0 || $nf % $count($name) != 0} {
            error "$name: $nf fingers do not share out over $count($name) units"
        }
        set fingers($name) [expr {$nf / $count($name)}]
        set finger_w($name) [expr {double($w) / $nf}]
        if {abs($finger_w($name) * 200 - round($finger_w($name) * 200)) > 1e-6} {
            error "$name: finger width $finger_w($name) um is off the 5 nm grid"
        }
    }
}

# passives from the kit's PCells, one wrapper cell each
set spec {}
foreach {name type w l nf nets} $devices {
    if {$type eq "rppd"} {lappend spec "sulva_[string tolower $name] rppd w=${w}u,l=${l}u,b=0"}
    if {$type eq "cmim"} {lappend spec "sulva_[string tolower $name] cmim w=${w}u,l=${l}u"}
}
set env(KLAYOUT_PATH) $pdk/libs.tech/klayout
exec klayout -zz -rd spec=[join $spec {;}] -rd gds=$out_dir/pcells.gds \
    -rd tcl=$out_dir/pcells.tcl -r layout/pcells.py
source $out_dir/pcells.tcl
gds readonly true
gds read $out_dir/pcells.gds

load sulva_ota
box 0um 0um 0um 0um

# one MOS unit with its diffusion's lower-left corner at x0 y0
# Sources strap below the diffusion, drains and the gate rise on Metal2
# from a via row above the gate bar. Returns the right edge, the top and
# the stubs {net x y}.
proc mos {type nf w l x0 y0 nets} {
    lassign $nets drain gate source
    if {$type eq "nmos"} {
        set diff ndiff; set contact ndc
    } else {
        set diff pdiff; set contact pdc
    }
    set pitch [expr {$l + 0.38}]
    set x_end [expr {$x0 + 0.3 + $nf * $pitch}]
    set y_top [expr {$y0 + $w}]
    set y_via [expr {$y_top + 0.85}]
    set stubs {}

    rect $diff $x0 $y0 $x_end $y_top

    # gates and gate bar
    for {set i 0} {$i < $nf} {incr i} {
        set xg [expr {$x0 + 0.34 + $i * $pitch}]
        rect poly $xg [expr {$y0 - 0.2}] [expr {$xg + $l}] [expr {$y_top + 0.5}]
    }
    rect poly [expr {$x0 - 0.55}] [expr {$y_top + 0.2}] [expr {$x_end - 0.34}] [expr {$y_top + 0.5}]
    rect pc [expr {$x0 - 0.48}] [expr {$y_top + 0.27}] [expr {$x0 - 0.32}] [expr {$y_top + 0.43}]
    rect m1 [expr {$x0 - 0.53}] [expr {$y_top + 0.22}] [expr {$x0 - 0.27}] [expr {$y_via + 0.15}]
    via via1 [expr {$x0 - 0.4}] $y_via
    lappend stubs [list $gate [expr {$x0 - 0.4}] $y_via]

    # source and drain columns
    for {set i 0} {$i <= $nf} {incr i} {
        set xc [expr {$x0 + 0.15 + $i * $pitch}]
        rect $contact [expr {$xc - 0.08}] [expr {$y0 + 0.07}] [expr {$xc + 0.08}] [expr {$y_top - 0.07}]
        if {$i % 2 == 0} {
            rect m1 [expr {$xc - 0.08}] [expr {$y0 - 0.6}] [expr {$xc + 0.08}] [expr {$y_top - 0.02}]
        } else {
            rect m1 [expr {$xc - 0.13}] [expr {$y0 + 0.02}] [expr {$xc + 0.13}] [expr {$y_via + 0.15}]
            via via1 $xc $y_via
            lappend stubs [list $drain $xc $y_via]
        }
    }
    rect m1 [expr {$x0 + 0.07}] [expr {$y0 - 0.6}] [expr {$x_end + 0.6}] [expr {$y0 - 0.3}]
    via via1 [expr {$x_end + 0.4}] [expr {$y0 - 0.45}]
    lappend stubs [list $source [expr {$x_end + 0.4}] [expr {$y0 - 0.45}]]

    return [list $x_end [expr {$y_via + 0.15}] $stubs]
}

# a kit resistor, lying along x, pins on Metal1
proc resistor {cell x0 y0 nets} {
    getcell $cell child 0 0 parent [g $x0]um [g $y0]um
    lassign $::pcell($cell,size) width height
    set stubs {}
    foreach pin $::pcell($cell,pins) net $nets {
        lassign $pin x1 y1 x2 y2
        set xc [expr {$x0 + ($x1 + $x2) / 2.0}]
        set yc [expr {$y0 + ($y1 + $y2) / 2.0}]
        rect m1 [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]
        via via1 $xc $yc
        lappend stubs [list $net $xc $yc]
    }
    return [list [expr {$x0 + $width}] [expr {$y0 + $height}] $stubs]
}

# rows and their routing channels
# Every terminal rises on Metal2 to its net's Metal3 track in the channel
# above its row. Tracks of nets that leave the row run to a Metal4 riser of
# their net, rightwards from the rows left of the risers and leftwards from
# the rows stacked above the capacitors. Returns the right edge and the next
# row's y.
proc row {type well units x_left y_row channel side} {
    global dev fingers finger_w track_y track_x track_side channels_of
    set x [expr {$x_left + 1.5}]
    set y0 [expr {$y_row + 1.6}]
    set top $y0
    set stubs [list [list $well [expr {$x_left + 0.4}] [expr {$y_row + 0.25}]]]

    foreach unit $units {
        set net_override ""
        if {[string match dummy:* $unit]} {
            set unit [string range $unit 6 end]
            set net_override [list $well $well $well]
        }
        lassign $dev($unit) kind w l nf nets
        if {$net_override ne ""} {set nets $net_override}
        if {$kind eq "rppd"} {
            set result [resistor sulva_[string tolower $unit] $x $y0 $nets]
        } else {
            set result [mos $kind $fingers($unit) $finger_w($unit) $l $x $y0 $nets]
        }
        lassign $result x_end y_top unit_stubs
        set stubs [concat $stubs $unit_stubs]
        set top [expr {max($top, $y_top)}]
        set x [expr {$x_end + 1.3}]
    }
    set x_end [expr {$x - 0.7}]

    # substrate or well tie along the row
    if {$type eq "nmos"} {
        set tap psd; set tap_contact psc
    } else {
        set tap nsd; set tap_contact nsc
    }
    rect $tap $x_left $y_row $x_end [expr {$y_row + 0.5}]
    rect $tap_contact [expr {$x_left + 0.07}] [expr {$y_row + 0.17}] [expr {$x_end - 0.07}] [expr {$y_row + 0.33}]
    rect m1 [expr {$x_left + 0.02}] [expr {$y_row + 0.1}] [expr {$x_end - 0.02}] [expr {$y_row + 0.4}]
    via via1 [expr {$x_left + 0.4}] [expr {$y_row + 0.25}]
    if {$type eq "pmos"} {
        rect nwell [expr {$x_left - 0.5}] [expr {$y_row - 0.5}] [expr {$x_end + 0.5}] [expr {$top - 0.35}]
    }

    # tracks, one per net, in order of first use between those of track_first and track_last
    set nets_here {}
    foreach stub $stubs {
        set net [lindex $stub 0]
        if {$net ni $nets_here} {lappend nets_here $net}
    }
    set ordered [lrange $nets_here 0 0]
    foreach net $::track_first {
        if {$net in $nets_here} {lappend ordered $net}
    }
    foreach net $nets_here {
        if {$net ni $ordered && $net ni $::track_last} {lappend ordered $net}
    }
    foreach net $::track_last {
        if {$net in $nets_here} {lappend ordered $net}
    }
    set nets_here $ordered
    set track_side($channel) $side
    set y_track [expr {$top + 0.4}]
    foreach net $nets_here {
        set track_y($channel,$net) $y_track
        set xs {}
        foreach stub $stubs {
            lassign $stub stub_net xs_stub ys_stub
            if {$stub_net ne $net} continue
            rect m2 [expr {$xs_stub - 0.13}] [expr {$ys_stub - 0.15}] [expr {$xs_stub + 0.13}] [expr {$y_track + 0.3}]
            via via2 $xs_stub [expr {$y_track + 0.15}]
            lappend xs $xs_stub
        }
        set track_x($channel,$net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        if {![info exists channels_of($net)] || $channel ni $channels_of($net)} {
            lappend channels_of($net) $channel
        }
        set y_track [expr {$y_track + 0.6}]
    }
    return [list $x_end [expr {max($y_track + 0.6, $top + 2.5)}]]
}

# nets of a row as its tracks will hold them
proc row_nets {well units} {
    global dev
    set nets [list $well]
    foreach unit $units {
        if {[string match dummy:* $unit]} continue
        lappend nets {*}[lindex $dev($unit) 4]
    }
    return [lsort -unique $nets]
}

set y_row 0.0
set x_right 0.0
set channel 0
foreach {type well units} $rows {
    lassign [row $type $well $units 0.0 $y_row $channel left] x_end y_row
    set x_right [expr {max($x_right, $x_end)}]
    incr channel
}
set y_left_top $y_row

# the rows above the capacitors join the riser count before they are drawn
set first_right $channel
foreach {type well units} $rows_right {
    foreach net [row_nets $well $units] {lappend channels_of($net) $channel}
    incr channel
}

# nets on risers: those in more than one channel, ports and MIM plates
set riser_nets {}
foreach {name type w l nf nets} $devices {
    if {$type eq "cmim"} {lappend riser_nets {*}$nets}
}
foreach net [array names channels_of] {
    if {[llength $channels_of($net)] > 1 || $net in $::ports} {lappend riser_nets $net}
}
set riser_nets [lsort -unique $riser_nets]
set x_riser [expr {$x_right + 1.5}]
foreach net $riser_nets {
    set riser_y($net) {}
    if {$net in $local_risers} continue
    set riser_x($net) $x_riser
    set x_riser [expr {$x_riser + 0.6}]
}

# local risers just right of their own stubs, over the rows between
set x_local 0.0
foreach net $local_risers {
    set x_stub 0.0
    foreach key [array names track_x *,$net] {
        set x_stub [expr {max($x_stub, [lindex $track_x($key) 1])}]
    }
    set x_local [expr {max($x_local + 1.5, $x_stub + 0.6)}]
    if {$x_local > $x_right + 0.9} {error "local riser $net runs into the riser bank"}
    set riser_x($net) $x_local
}

# MIM capacitors right of the risers, plates reached on Metal5 and TopMetal1
set x_cap [expr {$x_riser + 3.0}]
set y_cap 0.5
foreach name {CC2 CC1 CNR} {
    lassign $dev($name) type w l nf nets
    set cell sulva_[string tolower $name]
    getcell $cell child 0 0 parent [g $x_cap]um [g $y_cap]um
    lassign $pcell($cell,size) width height
    lassign $nets top bottom

    set y [expr {$y_cap + $height * 0.3}]
    via via4 $riser_x($bottom) $y
    rect m5 [expr {$riser_x($bottom) - 0.25}] [expr {$y - 0.25}] [expr {$x_cap + 1.0}] [expr {$y + 0.25}]
    lappend riser_y($bottom) $y

    set y [expr {$y_cap + $height * 0.7}]
    set xv [expr {$riser_x($top) + 0.9}]
    via via4 $riser_x($top) $y
    rect m5 [expr {$riser_x($top) - 0.3}] [expr {$y - 0.6}] [expr {$xv + 0.6}] [expr {$y + 0.6}]
    rect via5 [expr {$xv - 0.31}] [expr {$y - 0.31}] [expr {$xv + 0.31}] [expr {$y + 0.31}]
    rect m6 [expr {$xv - 1.0}] [expr {$y - 1.0}] [expr {$x_cap + 2.0}] [expr {$y + 1.0}]
    lappend riser_y($top) $y

    set y_cap [expr {$y_cap + $height + 2.0}]
}

# rows above the capacitors
set y_row [expr {$y_cap + 0.5}]
set channel $first_right
foreach {type well units} $rows_right {
    lassign [row $type $well $units $x_cap $y_row $channel right] x_end y_row
    incr channel
}

# tracks out to the risers
foreach key [array names track_y] {
    lassign [split $key ,] channel net
    lassign $track_x($key) x1 x2
    set y $track_y($key)
    if {[info exists riser_x($net)] && $track_side($channel) eq "left"} {
        set x2 [expr {max($x2, $riser_x($net))}]
        via via3 $x2 [expr {$y + 0.15}]
        lappend riser_y($net) [expr {$y + 0.15}]
    }

    # The rows above the capacitors share their heights with rows on the
    # left, whose Metal3 tracks fill the riser bank, so their tracks cross
    # the bank on Metal5.
    if {[info exists riser_x($net)] && $track_side($channel) eq "right"} {
        set x_hop [expr {$x_cap - 1.0}]
        set x1 $x_hop
        via via3 $x_hop [expr {$y + 0.15}]
        rect m4 [expr {$x_hop - 0.65}] $y [expr {$x_hop + 0.15}] [expr {$y + 0.3}]
        via via4 [expr {$x_hop - 0.5}] [expr {$y + 0.15}]
        rect m5 [expr {$riser_x($net) - 0.15}] $y [expr {$x_hop - 0.35}] [expr {$y + 0.3}]
        via via4 $riser_x($net) [expr {$y + 0.15}]
        lappend riser_y($net) [expr {$y + 0.15}]
    }
    rect m3 [expr {$x1 - 0.15}] $y [expr {$x2 + 0.15}] [expr {$y + 0.3}]
}

# risers and port labels
foreach net $riser_nets {
    set x $riser_x($net)
    set ys $riser_y($net)
    if {$ys eq ""} {error "riser $net has no track"}
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.15}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    if {$y2 - $y1 < 1.0} {set y2 [expr {$y1 + 1.0}]}
    rect m4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    if {$net in $ports} {
        box [g [expr {$x - 0.15}]]um [g [expr {$y2 - 0.6}]]um [g [expr {$x + 0.15}]]um [g $y2]um
        label $net c metal4
        port make
    }
}

select top cell
puts "sulva_ota: [box values] um"
gds write $out_dir/sulva_ota.gds
quit -noprompt
