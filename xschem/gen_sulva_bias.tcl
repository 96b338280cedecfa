#!/usr/bin/env tclsh
# Writes sulva_bias.sch: every device pin is tied to its net by a label.

set here [file dirname [file normalize [info script]]]

# ports, in the order of sulva_bias.sym
set ports {
    VDD iopin VSS iopin EN ipin ENB ipin REL ipin RELB ipin
    VBN opin VBNC opin VBP opin BIAS_OK opin POR_N opin
}

# name symbol {pins} {parameters}
# MOS pins are d g s b, resistor and capacitor pins are top and bottom
set devices {
    core {
        mn_core1 n {ncore ncore VSS VSS} {w=4u l=2u ng=1}
        mn_core2 n {core_drain ncore core_res VSS} {w=16u l=2u ng=4}
        r_core r {core_res VSS} {w=0.5e-6 l=118e-6}
        mp_core1 p {ncore pcore VDD VDD} {w=2u l=2u ng=1}
        mp_core2 p {pcore pcore VDD VDD} {w=2u l=2u ng=1}
    }
    power_down {
        mp_off p {pcore EN VDD VDD} {w=0.3u l=0.13u ng=1}
        mn_off n {ncore ENB VSS VSS} {w=0.3u l=0.13u ng=1}
        mn_core_on n {pcore EN core_drain VSS} {w=1u l=0.13u ng=1}
        mn_vbp_on n {vbp_core EN vbp_casc VSS} {w=1u l=0.13u ng=1}
    }
    start_up {
        mp_start1 p {start_mid ENB VDD VDD} {w=0.15u l=0.13u ng=1}
        mp_start2 p {ncore BIAS_OK start_mid VDD} {w=0.15u l=0.5u ng=1}
    }
    current_sense {
        mp_sense p {sense pcore VDD VDD} {w=2u l=2u ng=1}
        mn_sense n {sense ncore sense_res VSS} {w=8u l=2u ng=2}
        r_sense r {sense_res VSS} {w=0.5e-6 l=118e-6}
        mn_sense_off n {sense ENB VSS VSS} {w=0.3u l=0.13u ng=1}
        mp_sense_inv1 p {sense_b sense VDD VDD} {w=0.3u l=0.13u ng=1}
        mn_sense_inv1 n {sense_b sense VSS VSS} {w=0.15u l=0.13u ng=1}
        mp_sense_inv2 p {BIAS_OK sense_b VDD VDD} {w=0.3u l=0.13u ng=1}
        mn_sense_inv2 n {BIAS_OK sense_b VSS VSS} {w=0.15u l=0.13u ng=1}
    }
    vbn_reference {
        mp_vbn p {vbn_core pcore VDD VDD} {w=4u l=2u ng=2}
        mn_vbn_casc n {vbn_core vbnc_core vbn_drain VSS} {w=4u l=0.5u ng=2}
        mn_vbn n {vbn_drain vbn_core VSS VSS} {w=2u l=2u ng=2}
    }
    vbnc_reference {
        mp_vbnc p {vbnc_core pcore VDD VDD} {w=4u l=2u ng=2}
        mn_vbnc n {vbnc_core vbnc_core vbnc_res VSS} {w=4u l=0.5u ng=2}
        r_vbnc r {vbnc_res VSS} {w=0.5e-6 l=125e-6}
    }
    vbp_reference {
        mp_vbp p {vbp_core vbp_core VDD VDD} {w=4u l=2u ng=2}
        mn_vbp_casc n {vbp_casc vbnc_core vbp_drain VSS} {w=4u l=0.5u ng=2}
        mn_vbp n {vbp_drain vbn_core VSS VSS} {w=2u l=2u ng=2}
    }
    line_holds {
        mn_hold_vbn1 n {vbn_core REL vbn_mid VSS} {w=0.5u l=0.13u ng=1}
        mn_hold_vbn2 n {vbn_mid REL VBN VSS} {w=1u l=0.5u ng=1}
        mp_hold_vbn_tie p {vbn_mid REL VDD VDD} {w=0.15u l=0.13u ng=1}
        mn_hold_vbnc1 n {vbnc_core REL vbnc_mid VSS} {w=0.5u l=0.13u ng=1}
        mn_hold_vbnc2 n {vbnc_mid REL VBNC VSS} {w=1u l=1u ng=1}
        mp_hold_vbnc_tie p {vbnc_mid REL VDD VDD} {w=0.15u l=0.13u ng=1}
        mn_hold_vbp1 n {vbp_core REL vbp_mid VSS} {w=1u l=0.13u ng=1}
        mp_hold_vbp1 p {vbp_mid RELB vbp_core VDD} {w=1u l=0.13u ng=1}
        mp_hold_vbp2 p {VBP RELB vbp_mid VDD} {w=1u l=0.2u ng=1}
        mn_hold_vbp_tie n {vbp_mid RELB VSS VSS} {w=0.15u l=0.13u ng=1}
        c_hold_vbn c {VBN VSS} {w=28e-6 l=28e-6}
        c_hold_vbnc c {VBNC VSS} {w=28e-6 l=28e-6}
        c_hold_vbp c {VBP VSS} {w=28e-6 l=28e-6}
    }
    wire_estimates {
        c_wire_vbn w {VBN VSS} {value=5f}
        c_wire_vbnc w {VBNC VSS} {value=5f}
        c_wire_vbp w {VBP VSS} {value=5f}
        c_wire_vbn_core w {vbn_core VSS} {value=2f}
        c_wire_vbnc_core w {vbnc_core VSS} {value=2f}
        c_wire_vbp_core w {vbp_core VSS} {value=2f}
    }
    power_on_reset {
        mp_por_head p {por_top POR_N VDD VDD} {w=0.3u l=0.13u ng=1}
        mp_por_diode p {por_sense por_sense por_top VDD} {w=2u l=0.5u ng=1}
        mn_por_load1 n {por_sense por_b por_load VSS} {w=0.15u l=10u ng=1}
        mn_por_load2 n {por_load por_b VSS VSS} {w=0.15u l=0.13u ng=1}
        c_por c {por_sense VSS} {w=10e-6 l=10e-6}
        c_por_b c {por_b VDD} {w=5e-6 l=5e-6}
        mp_por_keep p {por_sense por_b VDD VDD} {w=0.15u l=0.13u ng=1}
        mp_por_inv1 p {por_b por_sense VDD VDD} {w=0.15u l=1u ng=1}
        mn_por_inv1 n {por_b por_sense VSS VSS} {w=0.3u l=0.13u ng=1}
        mp_por_inv2 p {POR_N por_b VDD VDD} {w=0.3u l=0.13u ng=1}
        mn_por_inv2 n {POR_N por_b VSS VSS} {w=0.15u l=0.13u ng=1}
    }
}

# symbols and their pin offsets
set symbol(n) {sg13g2_pr/sg13_lv_nmos.sym {{20 -30} {-20 0} {20 30} {20 0}} {model=sg13_lv_nmos spiceprefix=X m=1}}
set symbol(p) {sg13g2_pr/sg13_lv_pmos.sym {{20 30} {-20 0} {20 -30} {20 0}} {model=sg13_lv_pmos spiceprefix=X m=1}}
set symbol(r) {sg13g2_pr/rppd.sym {{0 -30} {0 30}} {model=rppd body=VSS spiceprefix=X m=1 b=0}}
set symbol(c) {sg13g2_pr/cap_cmim.sym {{0 -30} {0 30}} {model=cap_cmim spiceprefix=X m=1}}
set symbol(w) {capa.sym {{0 -30} {0 30}} {m=1 device="wire load estimate"}}

set out [open [file join $here sulva_bias.sch] w]
puts $out "v {xschem version=3.4.8RC file_version=1.3}"
puts $out "G {}"
puts $out "K {}"
puts $out "V {}"
puts $out "S {}"
puts $out "E {}"
puts $out "T {Generated by gen_sulva_bias.tcl, edit the script and rerun it} 0 -160 0 0 0.4 0.4 {}"
puts $out "T {Capacitors c_wire_* are estimated wire loads} 0 -120 0 0 0.4 0.4 {}"

set label 0
proc label {out x y net} {
    global label
    incr label
    puts $out "C {lab_pin.sym} $x $y 0 0 {name=l$label sig_type=std_logic lab=$net}"
}

# ports
set x 0
foreach {port kind} $ports {
    puts $out "C {$kind.sym} $x -40 0 0 {name=p_$port lab=$port}"
    incr x 100
}

# devices, one column a group
set column 0
foreach {group list} $devices {
    set x [expr {$column * 400}]
    set y 100
    puts $out "T {[string map {_ { }} $group]} $x $y 0 0 0.4 0.4 {}"
    incr y 100
    foreach {name kind nets parameters} $list {
        lassign $symbol($kind) file offsets extra
        puts $out "C {$file} $x $y 0 0 {name=$name $parameters $extra}"
        foreach offset $offsets net $nets {
            lassign $offset dx dy
            label $out [expr {$x + $dx}] [expr {$y + $dy}] $net
        }
        incr y 120
    }
    incr column
}
close $out
