#!/usr/bin/env tclsh
# Writes doc/datasheet.md and its plots from a sign-off run: tclsh tools/datasheet.tcl ?RUN? ?DRAWN? ?WAVES? ?OFFSET?

package require json
package require csv

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

lassign $argv run drawn waves offset
if {$run eq ""} { set run build/signoff/sulva }
if {$drawn eq ""} { set drawn build/signoff/sulva_ota }
if {$waves eq ""} { set waves $run }
if {$offset eq ""} { set offset build/offset_schematic }
foreach name {run drawn waves offset} { set $name [string trimright [set $name] /] }

# The offset row is given on the schematic, as the specification states it, from a run of its own.
set offset_row offset_sigma

# Wake rows that hold for a wake from a line and held nodes set by an earlier wake
set warm_rows {wake wake_stretch wake_slow_high_supply}
set python [expr {[info exists env(DATASHEET_PYTHON)] ? $env(DATASHEET_PYTHON) : "build/venv/bin/python"}]

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc need {path} {
    if {![file isfile $path] || [file size $path] == 0} { fail "missing or empty: $path" }
    return $path
}

proc slurp {path} {
    set channel [open [need $path]]
    set text [read $channel]
    close $channel
    return $text
}

# commit and command of a run, which the sign-off target of the Makefile writes beside its folder
proc made_by {folder} {
    set commit ""
    set command ""
    foreach line [split [slurp $folder.made_by.txt] \n] {
        regexp {^commit (\S+)$} $line -> commit
        regexp {^command (.+)$} $line -> command
    }
    if {$commit eq "" || $command eq ""} { fail "$folder.made_by.txt names no commit or command" }
    return [list $commit $command]
}

# [[spec]] rows of a configuration and its includes: name to bench
proc benches_of {files} {
    set bench [dict create]
    foreach file $files {
        set name ""
        foreach line [split [slurp $file] \n] {
            if {[string match {\[\[*} $line]} { set name "" }
            regexp {^name = "([^"]+)"} $line -> name
            if {$name ne "" && [regexp {^figure = "([^".]+)\.} $line -> prefix]} {
                dict set bench $name $prefix
            }
        }
    }
    return $bench
}

# rows of a spec/table.md
proc table_rows {path} {
    set rows {}
    foreach line [split [slurp $path] \n] {
        if {![string match "| *" $line] || [string match "| Row |*" $line]} continue
        set cells {}
        foreach cell [lrange [split $line |] 1 end-1] { lappend cells [string trim $cell] }
        if {[llength $cells] != 8} { fail "$path: unparsed line: $line" }
        lappend rows $cells
    }
    if {![llength $rows]} { fail "$path: no rows" }
    return $rows
}

# largest value of a printed figure over every run of a bench
proc largest_printed {folder bench figure} {
    set runs [glob -nocomplain -type d -directory $folder/spec/$bench *]
    if {![llength $runs]} { fail "$folder: no runs of $bench" }
    set largest ""
    foreach run $runs {
        set values [regexp -all -inline -line "^$figure = (\\S+)\$" [slurp $run/run.log]]
        set value [lindex $values end]
        if {![string is double -strict $value]} { fail "$run: no $figure" }
        if {$largest eq "" || $value > $largest} { set largest $value }
    }
    return $largest
}

# least value of a row over its points
proc least_value {values name folder} {
    if {![dict exists $values $name]} { fail "$folder: no value of the row $name" }
    set least ""
    foreach point [dict get $values $name] {
        set value [lindex $point 1]
        if {$least eq "" || $value < $least} { set least $value }
    }
    return $least
}

# sample count and sigma of a row judged as the sigma over mismatch samples
proc sigma_point {values name folder} {
    if {![dict exists $values $name]} { fail "$folder: no value of the row $name" }
    lassign [lindex [dict get $values $name] 0] where value
    if {![regexp {sigma of ([0-9]+) samples} $where -> samples]} {
        fail "$folder: no sample count in $where"
    }
    return [list $samples $value]
}

# the one row of a run of a single bench
proc only_row {rows folder} {
    if {[llength $rows] != 1} { fail "$folder: [llength $rows] table rows, one expected" }
    return [lindex $rows 0]
}

# values.csv: row to a list of where, value and unit
proc values_of {path} {
    set values [dict create]
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { fail "$path: unexpected header" }
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            fail "$path: unparsed line: $line"
        }
        lassign $fields row where value unit
        dict lappend values $row [list $where $value $unit]
    }
    return $values
}

# The table is matched to the configuration by order, so each worst figure must be one of its row's values.
proc check_worst {name worst values} {
    if {$worst eq ""} return
    if {[dict exists $values $name]} {
        foreach point [dict get $values $name] {
            set value [lindex $point 1]
            if {abs($value - $worst) <= 1e-3 * abs($worst) + 1e-9} return
        }
    }
    fail "the table's worst figure $worst is no value of the row $name"
}

proc number {value} {
    if {$value eq ""} { return "" }
    return [format %.4g $value]
}

# margin to the limit over every point, in the row's unit
proc margin {limit least greatest} {
    if {$least eq "" || $greatest eq ""} { return "" }
    set margins {}
    if {[regexp {at least (-?[0-9.eE+-]+)} $limit -> low]} { lappend margins [expr {$least - $low}] }
    if {[regexp {at most (-?[0-9.eE+-]+)} $limit -> high]} { lappend margins [expr {$high - $greatest}] }
    if {![llength $margins]} { fail "unparsed limit: $limit" }
    return [number [tcl::mathfunc::min {*}$margins]]
}

proc status {text pending} {
    switch -glob -- $text {
        "met*" { set word met }
        "missed*" { set word missed }
        "not measured*" { set word "not measured" }
        default { fail "unparsed status: $text" }
    }
    if {[string match "*stretch*" $text]} { append word ", stretch" }
    if {$pending} { append word ", pending" }
    return $word
}

# extraction where the bench ran the amplifier core from its layout
proc source_of {folder bench} {
    switch $bench {
        model { return model }
        seq { return RTL }
        flow { return "routed gates" }
    }
    set runs [lsort [glob -nocomplain -type d -directory $folder/spec/$bench *]]
    if {![llength $runs]} { return "" }
    set cells [slurp [lindex $runs 0]/cells.spice]
    if {[file isfile $folder/netlists/sulva_ota.spice] && [regexp -line {^\.subckt sulva_ota } $cells]} {
        return extraction
    }
    return schematic
}

proc results_table {folder benches tag kind} {
    global offset offset_row offset_values offset_cells warm_rows
    set rows [table_rows $folder/spec/table.md]
    set values [values_of $folder/spec/values.csv]
    set names [dict keys $benches]
    if {[llength $names] != [llength $rows]} {
        fail "$folder: [llength $rows] table rows against [llength $names] rows in the configuration"
    }
    set pending {}
    foreach line [split [slurp signoff/pending] \n] {
        if {[regexp {^[a-z_]+:spec:(\S+)} $line -> row]} { lappend pending $row }
    }

    set text "| Row | Limit | Unit | typical | slow_cold | fast_hot | Other points | Margin | Source | Run | Status |\n"
    append text "|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach name $names cells $rows {
        lassign $cells about limit worst unit where least greatest state
        if {![dict exists $benches $name]} { fail "no bench for the row $name" }
        set bench [dict get $benches $name]
        check_worst $name $worst $values
        set row_tag $tag
        set row_values $values
        if {$kind eq "macro" && $name eq $offset_row} {
            if {[lindex $offset_cells 0] ne $about} { fail "$offset: its row is not $about" }
            lassign $offset_cells about limit worst unit where least greatest state
            check_worst $name $worst $offset_values
            set row_tag R4
            set row_values $offset_values
        }
        if {$kind eq "macro" && $name in $warm_rows} {
            append about " (from a line and held nodes set by an earlier wake)"
        }
        array unset corner
        set other {}
        if {[dict exists $row_values $name]} {
            foreach point [dict get $row_values $name] {
                lassign $point at value
                if {$at in {typical slow_cold fast_hot}} {
                    set corner($at) [number $value]
                } else {
                    lappend other "[number $value] ($at)"
                }
            }
        }
        # a row over mismatch samples gives its worst sample and the range, not every sample
        set samples [lsearch -all -regexp $other {\(\S+ sample [0-9]+\)$}]
        if {[llength $samples] > 3 && [llength $samples] == [llength $other]} {
            set other [list "[number $worst] ($where), [number $least] to [number $greatest]\
                over [llength $samples] samples"]
        }
        set cells {}
        foreach at {typical slow_cold fast_hot} {
            lappend cells [expr {[info exists corner($at)] ? $corner($at) : ""}]
        }
        set source [expr {$kind eq "drawn" ? "extraction" : [source_of $folder $bench]}]
        if {$row_tag eq "R4"} { set source [source_of $offset $bench] }
        if {$least eq ""} { set source "" }
        append text "| $about | $limit | $unit | [join $cells { | }] | [join $other {, }] |"
        append text " [margin $limit $least $greatest] | $source | $row_tag | [status $state [expr {$name in $pending}]] |\n"
    }
    return $text
}

proc check_text {report check} {
    set items [dict get $report checks $check items]
    if {![llength $items]} { fail "the drawn run has no $check item" }
    set texts {}
    foreach item $items { lappend texts "[dict get $item status]: [dict get $item text]" }
    return [join $texts {, }]
}

# inputs
foreach folder [list $run $drawn $waves $offset] {
    if {![file isdirectory $folder]} { fail "no run folder $folder" }
}
foreach {folder path} [list $run report.json $run spec/table.md $run spec/values.csv \
        $drawn report.json $drawn spec/table.md $drawn spec/values.csv \
        $offset spec/table.md $offset spec/values.csv] {
    need $folder/$path
}
lassign [made_by $run] run_commit run_command
lassign [made_by $drawn] drawn_commit drawn_command
lassign [made_by $waves] waves_commit waves_command
lassign [made_by $offset] offset_commit offset_command
set benches [benches_of {signoff/sulva.limits.toml signoff/sulva.toml}]
set drawn_benches [benches_of {signoff/sulva_ota.toml}]
# the offset run: one row, on the schematic, as the text of the datasheet states
set offset_values [values_of $offset/spec/values.csv]
set offset_cells [only_row [table_rows $offset/spec/table.md] $offset]
lassign [sigma_point $offset_values $offset_row $offset] offset_samples offset_sigma
if {[source_of $offset [dict get $benches $offset_row]] ne "schematic"} {
    fail "$offset: the offset run is not on the schematic"
}
set run_report [json::json2dict [slurp $run/report.json]]
set drawn_report [json::json2dict [slurp $drawn/report.json]]
foreach report [list $run_report $drawn_report] {
    if {![dict exists $report verdict]} { fail "a report names no verdict" }
}
foreach picture {sulva_ota_layout sulva_ota_schematic sulva_bias_schematic sulva_settle_schematic} {
    need doc/$picture.png
}

# corners of the specification
set corners {}
set inside 0
foreach line [split [slurp signoff/sulva.limits.toml] \n] {
    if {[string match {\[*} $line]} { set inside [expr {$line eq {[[corner]]}}] }
    if {$inside && [regexp {^(name|process|vdd|temp|res|cap) = "?([^"]+)"?$} $line -> key value]} {
        if {$key eq "name"} {
            lappend corners $value
            set corner_fields($value) [dict create]
        }
        dict set corner_fields([lindex $corners end]) $key $value
    }
}
if {[llength $corners] != 3} { fail "expected three corners in the limits, found [llength $corners]" }

# first wake after power-up, over the mismatch samples of the run
set run_values [values_of $run/spec/values.csv]
set first_wake_us [largest_printed $run first_wake wake_first_us]
set first_ready_ns [least_value $run_values first_wake_ready_margin $run]
set first_samples [llength [dict get $run_values first_wake_ready_margin]]
set first_wake_text "takes up to [number $first_wake_us] us at slow_cold over the $first_samples mismatch samples of run R1"
if {$first_wake_us > 2.0} { append first_wake_text ", which is more than 2 us" }
if {$first_ready_ns >= 0} {
    set first_ready_text "On the first wake after power-up it rose at least [number $first_ready_ns] ns after LINE was valid in each of the $first_samples mismatch samples of run R1 at slow_cold."
} else {
    set first_ready_text "On the first wake after power-up it can rise before LINE is valid, by up to [number [expr {-$first_ready_ns}]] ns in the $first_samples mismatch samples of run R1 at slow_cold."
}

# plots, first into build so that a failure leaves doc/ as it was
set plots build/datasheet
file mkdir $plots
if {![file executable $python]} { fail "no Python with matplotlib at $python (make venv)" }
if {[catch {exec $python tools/datasheet_plots.py $waves/spec $plots $offset/spec 2>@ stderr} message]} {
    fail "plots: $message"
}
foreach plot {wake kick loop offset} { need $plots/datasheet_$plot.png }

# document
set md "*Generated by `make datasheet` (tools/datasheet.tcl and tools/datasheet_plots.py) from the sign-off runs listed under Runs; edit the generator, not this file.*\n\n"
append md "# SULVA datasheet\n\n"
append md "SULVA is a duty-cycled reference buffer hard macro on IHP SG13G2. It copies a 0.75 V reference tap "
append md "with up to 20 kOhm of source impedance onto the ADC reference line of a column-parallel image sensor, "
append md "which carries 100 pF of wiring and decoupling. Between row readouts it sleeps with its output legs open, "
append md "so the line keeps its charge and the amplifier's held nodes keep their voltages, and a wake from a line "
append md "and held nodes set by an earlier wake settles the line to within 1 mV in well under the 2 us that the "
append md "specification allows. The first wake after power-up starts from a discharged line and held nodes and "
append md "$first_wake_text. The amplifier is a "
append md "three-stage class-AB op-amp with reverse-nested indirect compensation, biased by a beta multiplier, "
append md "and a small sequencer releases the holds in order and raises READY once a window detector sees the "
append md "line settled.\n\n"

append md "## Pins\n\n"
append md "| Pin | Direction | Domain | Function |\n|---|---|---|---|\n"
append md "| VDD | supply | VDD | analog and sequencer supply, 1.08 to 1.32 V |\n"
append md "| VSS | ground | VDD | ground |\n"
append md "| TAP | analog input | VDD | 0.75 V reference tap, source impedance up to 20 kOhm |\n"
append md "| LINE | analog output | VDD | ADC reference line, 100 pF |\n"
append md "| PD | logic input | VDD | power-down, active high, asynchronous to CLK, held high until VDD is within 1.08 to 1.32 V |\n"
append md "| CLK | logic input | VDD | 50 MHz, free-running while awake, stopped inside the macro in power-down |\n"
append md "| READY | logic output | VDD | high once LINE has settled within 1 mV after a wake, low at PD or a loss of bias; kicks do not drop it. $first_ready_text |\n\n"
append md "There is one supply domain, so no level shifters are needed.\n\n"

append md "## Operating conditions\n\n"
append md "The supply is 1.08 to 1.32 V and the temperature -20 to 85 C, on sg13_lv devices only. "
append md "Every row is judged at the three corners below and at the crossings that its row names.\n\n"
append md "| Corner | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |\n|---|---|---|---|---|---|\n"
foreach corner $corners {
    set fields $corner_fields($corner)
    set cells {}
    foreach key {process vdd temp res cap} {
        lappend cells [expr {[dict exists $fields $key] ? [dict get $fields $key] : "typical"}]
    }
    append md "| $corner | [join $cells { | }] |\n"
}
append md "\n"

append md "## Results\n\n"
append md "Each figure is labelled by where it comes from: extraction means the amplifier core simulated from "
append md "its extracted layout (capacitance only) with every other block from its schematic, schematic means "
append md "every block from its schematic, and model the real-number model. Margins are taken over every point "
append md "of the row against its limit, in the row's unit. Stretch rows gate nothing. Rows marked pending "
append md "stand in the project's pending list with their reasons. The run column refers to the table under Runs. "
append md "Run R1 ended with the verdict SIGNOFF [dict get $run_report verdict], and run R2 with SIGNOFF [dict get $drawn_report verdict].\n\n"
append md [results_table $run $benches R1 macro]
lassign [sigma_point $run_values $offset_row $run] run_offset_samples run_offset_sigma
set run_offset_source [source_of $run [dict get $benches $offset_row]]
set run_offset_source [dict get {extraction "the extracted core" schematic "the schematic"} $run_offset_source]
append md "\nThe offset row comes from run R4, $offset_samples mismatch samples on the schematic, the "
append md "specification's condition, and at [number $offset_sigma] mV it sits close to the 3 mV limit. "
append md "Run R1 judged the row over its $run_offset_samples samples on $run_offset_source at [number $run_offset_sigma] mV.\n"
append md "\n### Drawn amplifier core\n\n"
append md "The drawn core is judged on its own (run R2). DRC: [check_text $drawn_report drc]. "
append md "LVS: [check_text $drawn_report lvs]. Extraction: [check_text $drawn_report pex]. "
append md "Area: [format %.0f [dict get $drawn_report figures sulva_ota.area_um2]] um2.\n\n"
append md [results_table $drawn $drawn_benches R2 drawn]
append md "\n"

append md "## Waveforms\n\n"
append md "These plots come from run R3 at the typical corner, from the data that the macro and loop benches "
append md "write into their run folders, and the offset plot from run R4.\n\n"
foreach {alt file} {
    "Warm wake of LINE and READY" datasheet_wake.png
    "Recovery from the first 2 pF kick" datasheet_kick.png
    "Loop gain and phase at the three corners" datasheet_loop.png
    "Offset over the mismatch samples" datasheet_offset.png
} {
    append md [format "!\[%s\](%s)\n\n" $alt $file]
}

append md "## Layout and schematics\n\n"
foreach {alt file} {
    "Layout of the amplifier core" sulva_ota_layout.png
    "sulva_ota schematic" sulva_ota_schematic.png
    "sulva_bias schematic" sulva_bias_schematic.png
    "sulva_settle schematic" sulva_settle_schematic.png
} {
    append md [format "!\[%s\](%s)\n\n" $alt $file]
}

append md "## Runs\n\n"
append md "| Run | Contents | Commit | Command |\n|---|---|---|---|\n"
append md "| R1 | results of the macro | $run_commit | $run_command |\n"
append md "| R2 | drawn core | $drawn_commit | $drawn_command |\n"
append md "| R3 | waveforms | $waves_commit | $waves_command |\n"
append md "| R4 | offset on the schematic | $offset_commit | $offset_command |\n"
append md "\nThe pictures of the layout and the schematics are made from the sources of the commit that holds this file.\n"

foreach plot {wake kick loop offset} {
    file copy -force $plots/datasheet_$plot.png doc/datasheet_$plot.png
}
set channel [open doc/datasheet.md w]
puts -nonewline $channel $md
close $channel
puts "datasheet: wrote doc/datasheet.md from $run, $drawn, $waves and $offset"
