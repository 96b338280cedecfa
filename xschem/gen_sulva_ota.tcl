#!/usr/bin/env tclsh
# Writes sulva_ota.sch and sulva_ota.sym from the device table below.
# Pins are joined by net labels placed exactly on the symbol pin coordinates.

set here [file dirname [file normalize [info script]]]

# ports, in the fixed order
set ports {
    VDD iopin VSS iopin INP ipin INN ipin OUT opin VBN ipin VBNC ipin VBP ipin
    OUTEN ipin OUTENB ipin REL ipin RELB ipin ENABLE ipin
}

# symbol pin offsets
array set pin_offset {
    nmos {D {20 -30} G {-20 0} S {20 30} B {20 0}}
    pmos {D {20 30} G {-20 0} S {20 -30} B {20 0}}
    rppd {P {0 -30} M {0 30}}
    cmim {PLUS {0 -30} MINUS {0 30}}
}
array set symbol_file {
    nmos sg13g2_pr/sg13_lv_nmos.sym
    pmos sg13g2_pr/sg13_lv_pmos.sym
    rppd sg13g2_pr/rppd.sym
    cmim sg13g2_pr/cap_cmim.sym
}

# device table: group, then name kind size nets reason
# MOS nets are D G S B, rppd P M, cmim PLUS MINUS.
# The reason is printed beside the device in the schematic.
set groups {}
proc group {title devices} {
    lappend ::groups [list $title $devices]
}

group "stage 1 tail" {
    MT1   nmos  {w=6u l=2u ng=6}         {tm1 VBN VSS VSS}        {6 units, 3 uA a side}
    MT1C  nmos  {w=12u l=0.5u ng=6}      {tail1 cas tm1 VSS}      {cascode, gated at cas}
}
group "stage 1 pair, split length" {
    M1T   nmos  {w=64u l=0.25u ng=4}     {d1 INP fbr VSS}         {weak inversion, area for offset}
    M1B   nmos  {w=64u l=0.13u ng=4}     {fbr INP tail1 VSS}      {short bottom, high threshold, f near 0.9}
    M2T   nmos  {w=64u l=0.25u ng=4}     {g1 INN fbl VSS}         {matches M1T}
    M2B   nmos  {w=64u l=0.13u ng=4}     {fbl INN tail1 VSS}      {matches M1B}
}
group "stage 1 load, split length" {
    M3T   pmos  {w=3u l=0.5u ng=1}       {ml g1 VDD VDD}          {Vov 0.15 V, area for offset}
    M3B   pmos  {w=3u l=0.5u ng=1}       {g1 g1 ml VDD}           {diode side}
    M4T   pmos  {w=3u l=0.5u ng=1}       {mr g1 VDD VDD}          {mirror of M3T}
    M4B   pmos  {w=3u l=0.5u ng=1}       {d1 g1 mr VDD}           {drives d1}
}
group "n1 replica" {
    MR    nmos  {w=4u l=2u ng=4}         {trep VBN VSS VSS}       {4 units, so nrd settles within a cycle}
    MRC   nmos  {w=8u l=0.5u ng=4}       {nrd cas trep VSS}       {gated with the tail}
    MRT   pmos  {w=4u l=0.5u ng=4}       {mrep nrd VDD VDD}       {load density}
    MRB   pmos  {w=4u l=0.5u ng=4}       {nrd nrd mrep VDD}       {diode}
    MRS   nmos  {w=0.3u l=2u ng=1}       {nrep REL nrd VSS}       {weak, nrep leaves the held n1 level slowly}
    MRSP  pmos  {w=0.3u l=2u ng=1}       {nrep RELB nrd VDD}      {other half of the gate}
    CNR   cmim  {w=46u l=28.2u}          {nrep VSS}               {2 pF, keeps nrep still at AC}
    MRQ   nmos  {w=2u l=0.5u ng=1}       {nrep RELB n1 VSS}       {nrep held on n1, so stage 2 stays balanced}
    MRQP  pmos  {w=2u l=0.5u ng=1}       {nrep REL n1 VDD}        {other half}
}
group "stage 2" {
    MT2   pmos  {w=80u l=2u ng=40}       {tail2 VBP VDD VDD}      {40 units, gate stays on VBP}
    M5    pmos  {w=80u l=1u ng=8}        {g2 n1 tail2 tail2}      {weak inversion for tail headroom}
    M6    pmos  {w=80u l=1u ng=8}        {d2 nrep tail2 tail2}    {matches M5}
    M7    nmos  {w=1u l=2u ng=1}         {g2 g2 s78 VSS}          {n2 near 0.7 V, long for stage-2 gain}
    M8    nmos  {w=1u l=2u ng=1}         {d2 g2 s78 VSS}          {matches M7}
    MS78  nmos  {w=4u l=0.13u ng=1}      {s78 runl VSS VSS}       {stage-2 switch, tail and pair go to VDD}
}
group "stage 3, class AB" {
    M10T  pmos  {w=162u l=0.5u ng=27}    {m10 n1 VDD VDD}         {54 load halves}
    M10B  pmos  {w=162u l=0.5u ng=27}    {x10 n1 m10 VDD}         {drain segment}
    M11   nmos  {w=2u l=0.3u ng=1}       {x11 n2 VSS VSS}         {gm 0.7 mS, small gate leakage}
}
group "output legs" {
    MSP   pmos  {w=24u l=0.13u ng=4}     {OUT OUTENB x10 VDD}     {M10 leg, 30 to 45 mV drop}
    MSN   pmos  {w=20u l=0.2u ng=4}      {x11 OUTENB OUT VDD}     {M11 leg, source on LINE}
}
group "compensation" {
    CC1   cmim  {w=46u l=23.7u}          {n2 c1a}                 {1.76 pF, holds fu under the Cc2 doublet}
    RC1   rppd  {w=0.5u l=2.5u}          {c1a c1b}                {1.3 kOhm, drawn gain margin, rule gave 20.3 kOhm}
    CC2   cmim  {w=46u l=78.3u}          {c2a OUT}                {5.5 pF, phase margin at fast_hot}
    RC2   rppd  {w=2u l=1u}              {c2a c2b}                {0.2 kOhm, with fbr and MHR puts the doublet over fu}
}
group "hold switches" {
    MH1   nmos  {w=4u l=0.5u ng=1}       {n1 REL d1 VSS}          {d1 to n1, off at Vgs -0.5 V}
    MH1D  nmos  {w=2u l=0.5u ng=1}       {n1 RELB n1 VSS}         {half-size dummy, takes back the MH1 charge}
    MH2   pmos  {w=4u l=0.13u ng=1}      {n2 RELB h2 VDD}         {d2 to n2, in series with MH2D}
    MH2D  pmos  {w=4u l=0.13u ng=1}      {h2 OUTENB d2 VDD}       {d2 at VDD in power-down, h2 filled at out_en}
    MH2T  nmos  {w=0.3u l=0.13u ng=1}    {h2 OUTENB VSS VSS}      {mid node to VSS, so MH2 is off hard}
    MH2X  pmos  {w=2u l=0.13u ng=1}      {n2 REL n2 VDD}          {dummy for MH2 alone at rel_amp, sized on the wake}
    MCN2  pmos  {w=2.5u l=2u ng=1}       {VDD n2 VDD VDD}         {n2 hold, its gate current cancels M11}
    MCN1  nmos  {w=1.4u l=1.4u ng=1}     {VSS n1 VSS VSS}         {its gate current cancels that of M10}
    MHL   nmos  {w=4u l=0.3u ng=1}       {fbl REL c1b VSS}        {Cc1 at fbl, its resistance is part of R1}
    MHLD  nmos  {w=2u l=0.3u ng=1}       {c1b RELB c1b VSS}       {half-size dummy, its charge would reach n2}
    MHR   nmos  {w=10u l=0.3u ng=2}      {fbr REL c2b VSS}        {Cc2 at fbr}
}
group "drain ties, power-down" {
    MTA   nmos  {w=1u l=0.5u ng=1}       {d1 RELB g1 VSS}         {d1 to g1 while n1 is held}
    MTAP  pmos  {w=1u l=0.5u ng=1}       {d1 REL g1 VDD}          {other half}
    MTB   nmos  {w=1u l=0.5u ng=1}       {d2 RELB g2 VSS}         {d2 to g2 while n2 is held}
    MTBP  pmos  {w=1u l=0.5u ng=1}       {d2 REL g2 VDD}          {other half}
}
group "current enable, ENABLE or OUTEN" {
    MEP1  pmos  {w=0.5u l=0.13u ng=1}    {ep ENABLE VDD VDD}      {NOR, currents start with the bias lines}
    MEP2  pmos  {w=0.5u l=0.13u ng=1}    {runa OUTEN ep VDD}      {NOR}
    MEN1  nmos  {w=0.3u l=0.13u ng=1}    {runa ENABLE VSS VSS}    {NOR}
    MEN2  nmos  {w=0.3u l=0.13u ng=1}    {runa OUTEN VSS VSS}     {NOR}
    MIP   pmos  {w=1u l=0.13u ng=1}      {run runa VDD VDD}       {inverter}
    MIN   nmos  {w=0.5u l=0.13u ng=1}    {run runa VSS VSS}       {inverter}
    MJP   pmos  {w=2u l=0.13u ng=1}      {runb run VDD VDD}       {drives the cascode pull-down}
    MJN   nmos  {w=1u l=0.13u ng=1}      {runb run VSS VSS}       {inverter}
    MKP   pmos  {w=0.5u l=0.13u ng=1}    {runl runb VDD VDD}      {one stage later for the bottom switch}
    MKN   nmos  {w=0.3u l=0.13u ng=1}    {runl runb VSS VSS}      {inverter}
}
group "cascode gating" {
    MGN1  nmos  {w=2u l=0.13u ng=1}      {gmid run VBNC VSS}      {NMOS pass, VBNC is 0.45 V}
    MGN2  nmos  {w=2u l=0.13u ng=1}      {cas run gmid VSS}       {second of the stack}
    MGNT  pmos  {w=0.3u l=0.13u ng=1}    {gmid run VDD VDD}       {mid node to VDD when off}
    MGNO  nmos  {w=1u l=0.13u ng=1}      {cas runb VSS VSS}       {cascodes off}
}

# instance attributes
proc attributes {name kind size} {
    switch $kind {
        nmos - pmos {
            set ng 1
            foreach item $size {
                lassign [split $item =] key value
                set $key $value
            }
            return "name=$name l=$l w=$w ng=$ng m=1 model=sg13_lv_$kind spiceprefix=X"
        }
        rppd {
            foreach item $size { lassign [split $item =] key value; set $key $value }
            set value "\\\"expr_eng( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m )\\\""
            return "name=$name w=$w l=$l model=rppd body=VSS spiceprefix=X b=0 m=1 value=$value"
        }
        cmim {
            foreach item $size { lassign [split $item =] key value; set $key $value }
            return "name=$name model=cap_cmim w=$w l=$l m=1 spiceprefix=X"
        }
    }
}

proc label {x y net {flip 0}} {
    incr ::label_count
    return "C {lab_pin.sym} $x $y 0 $flip {name=l$::label_count sig_type=std_logic lab=$net}\n"
}

set label_count 0
set body ""
append body "T {Generated by gen_sulva_ota.tcl from its device table. Edit the script, not this file.} -40 -260 0 0 0.4 0.4 {}\n"

# ports, one column at the left
set y 0
foreach {port type} $ports {
    append body "C {$type.sym} -200 $y 0 0 {name=p_$port lab=$port}\n"
    append body [label -200 $y $port 1]
    incr y 40
}

# one row of devices per group
set row 0
foreach entry $groups {
    lassign $entry title devices
    set y0 [expr {$row * 200}]
    append body "T {$title} 100 [expr {$y0 - 80}] 0 0 0.3 0.3 {}\n"
    set x0 150
    foreach {name kind size nets reason} $devices {
        append body "C {$symbol_file($kind)} $x0 $y0 0 0 {[attributes $name $kind $size]}\n"
        append body "T {$reason} [expr {$x0 - 60}] [expr {$y0 + 45}] 0 0 0.2 0.2 {}\n"
        foreach {pin offset} $pin_offset($kind) net $nets {
            lassign $offset dx dy
            set flip [expr {$dx > 0 ? 1 : 0}]
            if {$kind ni {nmos pmos}} { set flip 1 }
            append body [label [expr {$x0 + $dx}] [expr {$y0 + $dy}] $net $flip]
        }
        incr x0 300
    }
    incr row
}

set header "v {xschem version=3.4.8RC file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
set out [open [file join $here sulva_ota.sch] w]
puts -nonewline $out $header$body
close $out

# symbol: inputs left, supplies and output right
set sym "v {xschem version=3.4.8RC file_version=1.2}\nG {}\n"
append sym "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
set left {}
set right {}
foreach {port type} $ports {
    if {$port in {VDD VSS OUT}} { lappend right $port $type } else { lappend left $port $type }
}
set height [expr {20 * ([llength $left] / 2) + 20}]
append sym "L 4 -100 -20 100 -20 {}\nL 4 -100 $height 100 $height {}\n"
append sym "L 4 -100 -20 -100 $height {}\nL 4 100 -20 100 $height {}\n"
append sym "T {@symname} -40 [expr {$height + 5}] 0 0 0.3 0.3 {}\nT {@name} -40 -40 0 0 0.3 0.3 {}\n"
# pins in port order, so the subcircuit line keeps it
set y_left 0
set y_right 0
foreach {port type} $ports {
    set dir [dict get {ipin in opin out iopin inout} $type]
    if {$port in {VDD VSS OUT}} {
        set x 120; set y $y_right; incr y_right 20
        append sym "L 7 100 $y 120 $y {}\nT {$port} 95 [expr {$y - 5}] 0 1 0.2 0.2 {}\n"
    } else {
        set x -120; set y $y_left; incr y_left 20
        append sym "L 7 -120 $y -100 $y {}\nT {$port} -95 [expr {$y - 5}] 0 0 0.2 0.2 {}\n"
    }
    append sym "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=$dir}\n"
}
set out [open [file join $here sulva_ota.sym] w]
puts -nonewline $out $sym
close $out
