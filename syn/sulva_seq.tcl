# sulva_seq on sg13g2_stdcell: gate netlist for Icarus, SPICE from write_spice
# run as: yosys -c syn/sulva_seq.tcl (from the project root)

set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set build build/seq
file mkdir $build

# synthesis
yosys read_liberty -lib $liberty
yosys read_verilog -sv rtl/sulva_seq.sv
yosys hierarchy -check -top sulva_seq
yosys synth -top sulva_seq -flatten
yosys opt -full
yosys dfflibmap -liberty $liberty
yosys opt
yosys abc -liberty $liberty
yosys opt_clean -purge

# constants on tie cells, a buffer wherever an assign joined two nets
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys splitnets -ports
yosys opt_clean -purge
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean -purge

yosys check -assert -noinit
yosys tee -o $build/cells.log stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $build/sulva_seq.v

# supplies
# The kit's Verilog cells have the SPICE pin order less VDD and VSS. Their
# bodies are more than Yosys parses, so blackboxes are written from the
# module headers with the two pins added, and write_spice keeps that order.
proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc read_lines {path} {
    return [split [string trim [read_text $path]] "\n"]
}

set stubs [dict create]
foreach chunk [split [string map {endmodule \x01} [read_text $kit/verilog/sg13g2_stdcell.v]] \x01] {
    if {![regexp {\ymodule\s+(\w+)\s*\(([^)]*)\);} $chunk -> name body]} continue
    set ports [lmap port [split $body ,] {string trim $port}]
    if {[lindex $ports 0] eq "" || [dict exists $stubs $name]} continue
    set declarations {}
    foreach {- direction names} [regexp -all -inline {(?n)^\s*(input|output|inout)\s+([^;]+);} $chunk] {
        lappend declarations "    $direction [string trim $names];"
    }
    dict set stubs $name "(* blackbox *)\nmodule $name ([join $ports {, }], VDD, VSS);\n[join $declarations \n]\n    inout VDD, VSS;\nendmodule"
}
set channel [open $build/sg13g2_stdcell_power.v w]
puts $channel [join [dict values $stubs] \n]
close $channel
yosys read_verilog -lib -overwrite $build/sg13g2_stdcell_power.v
yosys select -write $build/cell_names.txt sulva_seq/t:sg13g2_*

# u_aon_* cells on VDD, all others on VDDS behind the header
yosys cd sulva_seq
yosys add -inout VDD 1
yosys add -inout VSS 1
yosys add -inout VDDS 1
yosys expose w:header_off
set always_on 0
set switched 0
foreach line [read_lines $build/cell_names.txt] {
    set cell [string range $line [string length sulva_seq/] end]
    if {[string match u_aon_* $cell]} {
        yosys connect -port $cell VDD VDD
        incr always_on
    } else {
        yosys connect -port $cell VDD VDDS
        incr switched
    }
    yosys connect -port $cell VSS VSS
}
yosys cd
puts "sulva_seq: $always_on always-on cells, $switched cells on VDDS"

yosys rename sulva_seq sulva_seq_gates
yosys setattr -mod -unset top sulva_seq_gates
yosys write_spice -neg VSS -pos VDD -nc_prefix n_open_ $build/sulva_seq_gates.spice
