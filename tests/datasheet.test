package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen datasheet.tcl]
set cases [file join $root tests cases]
set slew 0.122474
set load 0.0034085

proc scratch {} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        datasheet-[pid]-[clock microseconds]]
    file mkdir $folder
    return $folder
}

proc read_text {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc write_text {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# Our Liberty folder from small.lib (tt) and small_ss.lib (ss), each edited
# by a list of string replacements. An edit that finds nothing to replace is
# an error, so that a changed case file cannot leave a test checking nothing.
proc lib_folder {{tt_edits {}} {ss_edits {}}} {
    set folder [file join [scratch] lib]
    file mkdir $folder
    foreach corner {tt_025C_1v80 ss_100C_1v60} source {small.lib small_ss.lib} edits [list $tt_edits $ss_edits] {
        set text [read_text [file join $::cases $source]]
        foreach {old new} $edits {
            if {[string first $old $text] < 0} {
                error "$source has no '$old' to replace"
            }
            set text [string map [list $old $new] $text]
        }
        write_text [file join $folder diode_domino__$corner.lib] $text
    }
    return $folder
}

# The text without the min_pulse_width timing group of CLK
proc drop_clock_widths {text} {
    set at [string first "timing_type : min_pulse_width;" $text]
    if {$at < 0} {
        error "no min_pulse_width group to drop"
    }
    set start [string last "timing () \{" $text $at]
    set depth 0
    for {set position [string first "\{" $text $start]} {$position < [string length $text]} {incr position} {
        switch -- [string index $text $position] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} break
            }
        }
    }
    return [string replace $text $start $position]
}

# A build folder holding the committed LEF abstracts
proc build_folder {} {
    set build [file join [scratch] build]
    file mkdir [file join $build lef] [file join $build gds]
    foreach path [glob [file join $::root lef dom_*.lef]] {
        file copy $path [file join $build lef]
    }
    return $build
}

proc write_page {lib {cell dom_and2_x1} {build ""}} {
    if {$build eq ""} {
        set build [build_folder]
    }
    set out [file join [scratch] pages]
    datasheet::main [list -build $build -lib $lib -out $out -nopicture $cell]
    return [file join $out $cell.md]
}

proc kit_liberty {corner} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib]
}

# Rows of the Markdown table whose heading begins with the given text
proc table_rows {text heading} {
    set rows {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside} {
            set inside [string match "| $heading*" $line]
            continue
        }
        if {[string match "|---*" $line]} continue
        if {![string match "|*" $line]} break
        lappend rows [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
    }
    return $rows
}

proc table_heading {text heading} {
    foreach line [split $text \n] {
        if {[string match "| $heading*" $line]} {
            return [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
        }
    }
    error "no table headed '$heading'"
}

# A printed figure agrees with a value if they differ by no more than half
# a unit of its last printed digit
proc agrees {printed value} {
    if {![regexp {^-?[0-9]+(\.([0-9]+))?$} $printed -> fraction digits]} {
        return 0
    }
    set half [expr {0.5 * 10.0 ** -[string length $digits]}]
    return [expr {abs($printed - $value) <= $half * (1 + 1e-9)}]
}

# Where each figure comes from: arc, figure, our source, kit source
set expected {
    {CLK rise, output rise (evaluate)}  {delay (ps)}      {timing CLK cell_rise}        {}
    {CLK rise, output rise (evaluate)}  {transition (ps)} {timing CLK rise_transition}  {}
    {A rise, output rise}               {delay (ps)}      {timing A cell_rise}          {timing A cell_rise}
    {A rise, output rise}               {transition (ps)} {timing A rise_transition}    {timing A rise_transition}
    {B rise, output rise}               {delay (ps)}      {timing B cell_rise}          {timing B cell_rise}
    {B rise, output rise}               {transition (ps)} {timing B rise_transition}    {timing B rise_transition}
    {CLK fall, output fall (precharge)} {delay (ps)}      {timing CLK cell_fall}        {}
    {CLK fall, output fall (precharge)} {transition (ps)} {timing CLK fall_transition}  {}
    {A fall, output fall}               {delay (ps)}      {}                            {timing A cell_fall}
    {A fall, output fall}               {transition (ps)} {}                            {timing A fall_transition}
    {B fall, output fall}               {delay (ps)}      {}                            {timing B cell_fall}
    {B fall, output fall}               {transition (ps)} {}                            {timing B fall_transition}
    {CLK rise, output rise (evaluate)}  {energy (fJ)}     {power CLK rise_power}        {}
    {A rise, output rise}               {energy (fJ)}     {power A rise_power}          {power A rise_power}
    {B rise, output rise}               {energy (fJ)}     {power B rise_power}          {power B rise_power}
    {CLK fall, output fall (precharge)} {energy (fJ)}     {power CLK fall_power}        {}
    {A fall, output fall}               {energy (fJ)}     {}                            {power A fall_power}
    {B fall, output fall}               {energy (fJ)}     {}                            {power B fall_power}
    {cell}                              {leakage}         {leakage}                     {leakage}
    {pin A}                             {capacitance (fF)} {capacitance A}              {capacitance A}
    {pin B}                             {capacitance (fF)} {capacitance B}              {capacitance B}
    {pin CLK}                           {capacitance (fF)} {capacitance CLK}            {}
}

# Timing table of a kit arc of the given sense, found without the writer's code
proc kit_sense_table {path cell output pin table sense} {
    set found {}
    foreach group [libread::children [libread::pin $path $cell $output] timing] {
        if {[dict get $group attributes related_pin] eq $pin && [dict get $group attributes timing_sense] eq $sense} {
            lappend found {*}[libread::children $group $table]
        }
    }
    if {[llength $found] != 1} {
        error "$cell $output from $pin $sense: [llength $found] $table tables"
    }
    return [libread::table $path "$cell $output $pin $table" [lindex $found 0]]
}

# Liberty value of one source as {value grid}
proc source_value {path cell output source {sense ""}} {
    lassign $source kind pin table
    switch -- $kind {
        timing {
            if {$sense eq ""} {
                set table [libread::timing_table $path $cell $output $pin $table]
            } else {
                set table [kit_sense_table $path $cell $output $pin $table $sense]
            }
            set point [libread::point $table $::slew $::load]
        }
        power {
            set point [libread::point [libread::power_table $path $cell $output $pin $table] $::slew $::load]
        }
        leakage {
            set point [dict create value [libread::cell_leakage $path $cell] grid 1]
        }
        capacitance {
            set point [dict create value [libread::capacitance $path $cell $pin] grid 1]
        }
    }
    return [list [dict get $point value] [dict get $point grid]]
}

# Every figure of the comparison table against the Liberty it quotes, and
# each column heading's interpolation mark against the lookups
proc check_figures {page lib cell kit_cell} {
    set text [read_text $page]
    set rows [table_rows $text "arc | figure"]
    set heading [table_heading $text "arc | figure"]
    set misses {}
    if {[llength $rows] != [llength $::expected] / 4} {
        lappend misses "[llength $rows] rows, expected [expr {[llength $::expected] / 4}]"
    }
    set columns {}
    foreach corner {tt_025C_1v80 ss_100C_1v60} {
        lappend columns [list [file join $lib diode_domino__$corner.lib] $cell Y ours]
        lappend columns [list [kit_liberty $corner] $kit_cell X kit]
    }
    set interpolated {0 0 0 0}
    foreach row $rows {arc figure ours kit} $::expected {
        lassign $row shown_arc shown_figure
        if {$shown_arc ne $arc || ![string match "$figure*" $shown_figure]} {
            lappend misses "row '$shown_arc, $shown_figure' where '$arc, $figure' was expected"
            continue
        }
        set scale 1000
        if {$shown_figure eq "leakage (nW)"} {
            set scale 1
        }
        foreach printed [lrange $row 2 end] column $columns index {0 1 2 3} {
            lassign $column path source_cell output side
            set source [expr {$side eq "ours" ? $ours : $kit}]
            if {![llength $source]} {
                set absent [expr {$figure eq "capacitance (fF)" ? "no pin" : "no arc"}]
                if {$printed ne $absent} {
                    lappend misses "$arc $figure column $index: '$printed' where '$absent' was expected"
                }
                continue
            }
            lassign [source_value $path $source_cell $output $source] value grid
            if {!$grid} {
                lset interpolated $index 1
            }
            if {![agrees $printed [expr {$scale * $value}]]} {
                lappend misses "$arc $figure column $index: '$printed' against [expr {$scale * $value}]"
            }
        }
    }
    foreach title [lrange $heading 2 end] flag $interpolated {
        if {[string match "*(interpolated)" $title] != $flag} {
            lappend misses "heading '$title' against interpolation $flag"
        }
    }
    return $misses
}

# FIGURES
test datasheet-1.1 {every figure equals the Liberty value it quotes} -body {
    set lib [lib_folder]
    check_figures [write_page $lib] $lib dom_and2_x1 sky130_fd_sc_hd__and2_1
} -result {}

test datasheet-1.2 {kit figures for and2_2 are interpolated at tt} -body {
    set rename {dom_and2_x1 dom_and2_x2}
    set lib [lib_folder $rename $rename]
    set page [write_page $lib dom_and2_x2]
    list [check_figures $page $lib dom_and2_x2 sky130_fd_sc_hd__and2_2] \
        [lrange [table_heading [read_text $page] "arc | figure"] 2 end]
} -result {{} {{dom_and2_x2 tt} {sky130_fd_sc_hd__and2_2 tt (interpolated)} {dom_and2_x2 ss} {sky130_fd_sc_hd__and2_2 ss (interpolated)}}}

test datasheet-1.3 {pin table} -body {
    set lib [lib_folder]
    set rows [table_rows [read_text [write_page $lib]] "pin | direction"]
    set path [file join $lib diode_domino__tt_025C_1v80.lib]
    set misses {}
    foreach row $rows {
        lassign $row pin direction description capacitance
        if {$direction ne [libread::direction $path dom_and2_x1 $pin]} {
            lappend misses "$pin direction $direction"
        }
        if {$direction eq "input" && ![agrees $capacitance [expr {1000 * [libread::capacitance $path dom_and2_x1 $pin]}]]} {
            lappend misses "$pin capacitance $capacitance"
        }
    }
    list [lmap row $rows {lindex $row 0}] $misses
} -result {{A B CLK Y} {}}

# The entry is taken at the position of the datasheet slew in the index, not
# through the lookup the writer uses.
proc width_entry {path constraint} {
    set table [libread::timing_table $path dom_and2_x1 CLK CLK $constraint min_pulse_width]
    set position [lsearch -exact -real [lindex [dict get $table index] 0] $::slew]
    if {$position < 0} {
        error "$path: $::slew ns is not a point of the $constraint index"
    }
    return [lindex [dict get $table values] 0 $position]
}

test datasheet-1.4 {least pulse widths of CLK are the table entries at the datasheet slew} -body {
    set lib [lib_folder]
    set rows [table_rows [read_text [write_page $lib]] "least pulse width"]
    set misses {}
    foreach row $rows constraint {fall_constraint rise_constraint} {
        foreach printed [lrange $row 1 end] corner {tt_025C_1v80 ss_100C_1v60} {
            set value [width_entry [file join $lib diode_domino__$corner.lib] $constraint]
            if {![agrees $printed [expr {1000 * $value}]]} {
                lappend misses "$constraint $corner '$printed' against [expr {1000 * $value}]"
            }
        }
    }
    list $rows $misses
} -result {{{{precharge (CLK low)} 236.0 355.3} {{evaluate (CLK high)} 213.0 404.7}} {}}

test datasheet-1.5 {function, size, area and sources in the text} -body {
    set lib [lib_folder]
    set text [read_text [write_page $lib]]
    list [lindex [split $text \n] 0] \
        [regexp {Its Liberty function is Y = \(CLK&A&B\)\.} $text] \
        [regexp {The cell is 3\.22 um wide and 4\.08 um tall \(13\.14 um2\)} $text] \
        [regexp {sky130_fd_sc_hd__and2_1, the kit cell of equal drive, takes 6\.256 um2} $text] \
        [regexp {read from lib/diode_domino__tt_025C_1v80\.lib and lib/diode_domino__ss_100C_1v60\.lib, the committed copies} $text] \
        [regexp {sky130_fd_sc_hd__tt_025C_1v80\.lib and sky130_fd_sc_hd__ss_100C_1v60\.lib under libs\.ref/sky130_fd_sc_hd/lib} $text]
} -result {{*Generated by gen/datasheet.tcl from library.tcl, the Liberty files and the LEF abstract. Do not edit.*} 1 1 1 1 1}

test datasheet-1.6 {the clock section gives the slew and the ramp floor} -body {
    set text [read_text [write_page [lib_folder]]]
    set start [string first "## Clock" $text]
    set clock [string range $text $start [string first "\n## " $text $start]]
    regexp {The widths are read at the same input slew as the timing table \(0\.122474 ns\), and as in the kit a width is never less than the full swing time of the CLK ramp \(slew / 0\.6\)\.\n\n$} $clock
} -result 1

# MISSING FIGURES
test datasheet-2.1 {a missing table fails and writes no page} -body {
    set lib [lib_folder {} {fall_transition fall_gone}]
    set out [file join [scratch] pages]
    set code [catch {datasheet::main [list -build [build_folder] -lib $lib -out $out -nopicture dom_and2_x1]} message]
    list $code $message [file exists $out]
} -match glob -result {1 {dom_and2_x1: *diode_domino__ss_100C_1v60.lib: cell dom_and2_x1 pin Y timing from CLK has no fall_transition table} 0}

test datasheet-2.2 {a missing pulse width group fails} -body {
    set lib [lib_folder]
    set path [file join $lib diode_domino__tt_025C_1v80.lib]
    write_text $path [drop_clock_widths [read_text $path]]
    write_page $lib
} -returnCodes error -match glob -result {dom_and2_x1: *diode_domino__tt_025C_1v80.lib: cell dom_and2_x1 pin CLK has no min_pulse_width timing group from CLK}

test datasheet-2.3 {a missing cell leakage fails} -body {
    write_page [lib_folder {cell_leakage_power leakage_gone}]
} -returnCodes error -match glob -result {dom_and2_x1: *diode_domino__tt_025C_1v80.lib: cell dom_and2_x1 has no cell_leakage_power}

test datasheet-2.4 {a missing energy fails} -body {
    write_page [lib_folder {rise_power rise_gone}]
} -returnCodes error -match glob -result {dom_and2_x1: *: cell dom_and2_x1 pin Y internal_power from CLK has no rise_power table}

test datasheet-2.5 {a missing corner file fails} -body {
    set lib [lib_folder]
    file delete [file join $lib diode_domino__ss_100C_1v60.lib]
    write_page $lib
} -returnCodes error -match glob -result {dom_and2_x1: *diode_domino__ss_100C_1v60.lib: no such Liberty file}

test datasheet-2.6 {a typical file in place of the slow one fails} -body {
    set lib [lib_folder]
    file copy -force [file join $cases small.lib] [file join $lib diode_domino__ss_100C_1v60.lib]
    write_page $lib
} -returnCodes error -match glob -result {dom_and2_x1: *diode_domino__ss_100C_1v60.lib: operating conditions are tt_025C_1v80, not ss_100C_1v60}

test datasheet-2.7 {a missing LEF fails} -body {
    set build [build_folder]
    file delete [file join $build lef dom_and2_x1.lef]
    write_page [lib_folder] dom_and2_x1 $build
} -returnCodes error -match glob -result {dom_and2_x1: no LEF abstract */lef/dom_and2_x1.lef}

test datasheet-2.8 {the command exits non-zero and names the cell} -body {
    set code [catch {exec tclsh [file join $root gen datasheet.tcl] -build [build_folder] \
        -lib [scratch] -out [scratch] -nopicture dom_and2_x1} message]
    list $code [string match "datasheet: dom_and2_x1: *no such Liberty file*" $message]
} -result {1 1}

test datasheet-2.9 {a missing GDS fails before KLayout starts} -body {
    datasheet::main [list -build [build_folder] -lib [lib_folder] -out [scratch] dom_and2_x1]
} -returnCodes error -match glob -result {dom_and2_x1: no GDS */gds/dom_and2_x1.gds}

test datasheet-2.10 {a CLK timing group of another type is not read as pulse widths} -body {
    write_page [lib_folder {} {min_pulse_width minimum_period}]
} -returnCodes error -match glob -result {dom_and2_x1: *diode_domino__ss_100C_1v60.lib: cell dom_and2_x1 pin CLK has no min_pulse_width timing group from CLK}

test datasheet-2.11 {a missing CLK high width table fails} -body {
    write_page [lib_folder {{rise_constraint (width)} {rise_gone (width)}}]
} -returnCodes error -match glob -result {dom_and2_x1: *diode_domino__tt_025C_1v80.lib: cell dom_and2_x1 pin CLK min_pulse_width timing from CLK has no rise_constraint table}

# DUAL RAIL
# Liberty files of dom_xor3_dr_x1 at both corners, written by the
# characteriser's Liberty writer from made-up figures that differ from arc
# to arc and from corner to corner
source [file join $root char constraints.tcl]
source [file join $root char liberty.tcl]

proc xor3_cell {scale {drive x1}} {
    set definition [cells::definition xor3]
    set inputs [dict get $definition inputs]
    set count [expr {[llength $deck::slews] * [llength [dict get $deck::loads $drive]]}]
    set arcs [deck::arcs $definition]
    set names {idle_rise idle_fall}
    foreach input $inputs {
        lappend names pin_rise:$input pin_fall:$input
    }
    foreach output [dict keys $arcs] {
        lappend names clock_rise:$output clock_fall:$output
        foreach input [dict get $arcs $output] {
            lappend names data_rise:$output:$input
        }
    }
    set tables [dict create]
    set number 0
    foreach name $names {
        incr number
        set charge [expr {[string match *_rise* $name] ? -3.6e-15 * $number : 3.6e-15 * $number}]
        set entries {}
        for {set index 0} {$index < $count} {incr index} {
            lappend entries [dict create delay [expr {$scale * (0.1 + 0.01 * $index + 0.001 * $number)}] \
                slew [expr {$scale * (0.05 + 0.01 * $index + 0.0005 * $number)}] \
                energy [expr {0.002 + 0.0001 * $number}] charge $charge]
        }
        dict set tables $name $entries
    }
    set leakage {}
    foreach state [cells::states [concat CLK $inputs]] {
        if {[cells::legal $definition $state]} {
            lappend leakage $state [expr {0.05 * $scale}]
        }
    }
    set widths [lmap slew $deck::slews {expr {max(0.2 * $scale, $slew / 0.6)}}]
    return [dict create name dom_xor3_dr_$drive area 41.616 outputs [dict get $definition outputs] \
        inputs $inputs arcs $arcs drive $drive vdd 1.8 figures [dict create leakage $leakage] tables $tables \
        evaluate_width $widths precharge_width $widths slews $deck::slews loads [dict get $deck::loads $drive] \
        constraints [dict create {*}[concat {*}[lmap input $inputs {list $input {setup -0.04 hold 0.02}}]]]]
}

proc xor3_libs {{drive x1}} {
    set folder [file join [scratch] lib]
    file mkdir $folder
    foreach corner {{name tt_025C_1v80 process tt vdd 1.8 temp 25} {name ss_100C_1v60 process ss vdd 1.6 temp 100}} \
            scale {1.0 1.7} {
        liberty::write [file join $folder diode_domino__[dict get $corner name].lib] $corner \
            [list [xor3_cell $scale $drive]] tests/datasheet.test
    }
    return $folder
}

proc xor3_page {lib {drive x1} {fields ""}} {
    set name dom_xor3_dr_$drive
    set build [build_folder]
    write_text [file join $build lef $name.lef] \
        "VERSION 5.7 ;\nMACRO $name\n  CLASS BLOCK ;\n  SIZE 10.120 BY 4.080 ;\nEND $name\nEND LIBRARY\n"
    set library [file join [scratch] library.tcl]
    write_text $library "cell $name function xor3 drive $drive keeper_ratio 0.4 l_eval 0.18 $fields\n"
    set out [file join [scratch] pages]
    datasheet::main [list -library $library -build $build -lib $lib -out $out -nopicture $name]
    return [file join $out $name.md]
}

# The kit arc that stands for each data arc: kit pin, sense and edge of X
set kit_arcs {
    A,Y {A positive_unate rise}     A,Y_N {A negative_unate fall}
    A_N,Y {A negative_unate rise}   A_N,Y_N {A positive_unate fall}
    B,Y {B positive_unate rise}     B,Y_N {B negative_unate fall}
    B_N,Y {B negative_unate rise}   B_N,Y_N {B positive_unate fall}
    C,Y {C positive_unate rise}     C,Y_N {C negative_unate fall}
    C_N,Y {C negative_unate rise}   C_N,Y_N {C positive_unate fall}
}

# Labels of the rows in order: delay and transition of every rise, then of
# CLK's fall, then the energies, for Y and then Y_N
proc xor3_labels {} {
    set labels {}
    foreach quantities {{{delay (ps)} {transition (ps)}} {{energy (fJ)}}} {
        foreach output {Y Y_N} {
            lappend labels {*}[lmap quantity $quantities {list "CLK rise, $output rise (evaluate)" $quantity}]
            foreach input {A A_N B B_N C C_N} {
                lappend labels {*}[lmap quantity $quantities {list "$input rise, $output rise" $quantity}]
            }
        }
        foreach output {Y Y_N} {
            lappend labels {*}[lmap quantity $quantities {list "CLK fall, $output fall (precharge)" $quantity}]
        }
    }
    lappend labels {cell leakage}
    foreach pin {A A_N B B_N C C_N CLK} {
        lappend labels [list "pin $pin" "capacitance (fF)"]
    }
    return $labels
}

test datasheet-4.1 {xor3 rows for data and CLK to each output, energy, leakage and pins} -body {
    set rows [table_rows [read_text [xor3_page [xor3_libs]]] "arc | figure"]
    set shown [lmap row $rows {list [lindex $row 0] [regsub { \((pW|nW)\)$} [lindex $row 1] ""]}]
    set expected [xor3_labels]
    list [llength $rows] [expr {$shown eq $expected}]
} -result {56 1}

test datasheet-4.2 {each xor3 figure equals its own arc and the kit arc that stands for it} -body {
    set lib [xor3_libs]
    set rows [table_rows [read_text [xor3_page $lib]] "arc | figure"]
    set misses {}
    foreach row $rows {
        lassign $row arc figure
        set printed [lrange $row 2 end]
        set scale [expr {$figure eq "leakage (nW)" ? 1 : 1000}]
        set ours {}
        set kit {}
        if {[regexp {^(\w+) (rise|fall), (\w+) (rise|fall)} $arc -> input edge output]} {
            set quantity [lindex $figure 0]
            switch -- $quantity {
                delay      { set kind timing; set name cell_$edge }
                transition { set kind timing; set name ${edge}_transition }
                energy     { set kind power;  set name ${edge}_power }
            }
            set ours [list $kind $input $name $output]
            if {$input ne "CLK"} {
                lassign [dict get $::kit_arcs $input,$output] kit_pin sense kit_edge
                set kit_name [string map [list $edge $kit_edge] $name]
                set kit [list $kind $kit_pin $kit_name X $sense]
            }
        } elseif {$arc eq "cell"} {
            set ours {leakage {} {} Y}
            set kit {leakage {} {} X}
        } elseif {[regexp {^pin (\w+)$} $arc -> pin]} {
            set ours [list capacitance $pin {} Y]
            if {$pin ne "CLK"} {
                set kit [list capacitance [string index $pin 0] {} X]
            }
        }
        set columns {}
        foreach corner {tt_025C_1v80 ss_100C_1v60} {
            lappend columns [list [file join $lib diode_domino__$corner.lib] dom_xor3_dr_x1 $ours]
            lappend columns [list [kit_liberty $corner] sky130_fd_sc_hd__xor3_1 $kit]
        }
        foreach text $printed column $columns {
            lassign $column path cell source
            if {![llength $source]} {
                set absent [expr {$figure eq "capacitance (fF)" ? "no pin" : "no arc"}]
                if {$text ne $absent} {
                    lappend misses "$arc $figure: '$text' where '$absent' was expected"
                }
                continue
            }
            lassign $source kind pin table output sense
            if {$kind eq "power" && $sense ne ""} {
                set sense ""
            }
            set value [lindex [source_value $path $cell $output [list $kind $pin $table] $sense] 0]
            if {![agrees $text [expr {$scale * $value}]]} {
                lappend misses "$arc $figure $cell: '$text' against [expr {$scale * $value}]"
            }
        }
    }
    list [llength $rows] $misses
} -result {56 {}}

test datasheet-4.3 {xor3 text gives both functions, the rail rule and the kit's stand-ins} -body {
    set text [read_text [xor3_page [xor3_libs]]]
    list [regexp {Its Liberty functions are Y = CLK&\(\(A&B&C\)\|[^ ]* and Y_N = CLK&\(\([^ ]*\.} $text] \
        [regexp {Both rails of an input are low in precharge and at most one of them rises in evaluate\.} $text] \
        [regexp {In the sky130_fd_sc_hd__xor3_1 columns the fall of X stands for the rise of Y_N, the fall of A for the rise of A_N, the fall of B for the rise of B_N and the fall of C for the rise of C_N\.} $text] \
        [lmap row [table_rows $text "pin | direction"] {lrange $row 0 2}]
} -result {1 1 1 {{A input {data input, true rail of A}} {A_N input {data input, complement rail of A}} {B input {data input, true rail of B}} {B_N input {data input, complement rail of B}} {C input {data input, true rail of C}} {C_N input {data input, complement rail of C}} {CLK input {clock, precharge while low and evaluate while high}} {Y output {output, rises in evaluate and falls in precharge}} {Y_N output {output, rises in evaluate and falls in precharge}}}}

test datasheet-4.4 {dom_xor3_dr at x2 and x4 is compared with xor3_2 and xor3_4} -body {
    lmap drive {x2 x4} {
        set page [xor3_page [xor3_libs $drive] $drive]
        lrange [table_heading [read_text $page] "arc | figure"] 2 end
    }
} -result {{{dom_xor3_dr_x2 tt} {sky130_fd_sc_hd__xor3_2 tt (interpolated)} {dom_xor3_dr_x2 ss} {sky130_fd_sc_hd__xor3_2 ss (interpolated)}} {{dom_xor3_dr_x4 tt} {sky130_fd_sc_hd__xor3_4 tt (interpolated)} {dom_xor3_dr_x4 ss} {sky130_fd_sc_hd__xor3_4 ss (interpolated)}}}

test datasheet-2.12 {a missing CLK low width table fails} -body {
    write_page [lib_folder {} {{fall_constraint (width)} {fall_gone (width)}}]
} -returnCodes error -match glob -result {dom_and2_x1: *diode_domino__ss_100C_1v60.lib: cell dom_and2_x1 pin CLK min_pulse_width timing from CLK has no fall_constraint table}

# INPUT HOLD
# Lines of the code block in the page's Input hold section
proc hold_block {text} {
    set lines [split $text \n]
    set start [lsearch -exact $lines "## Input hold"]
    if {$start < 0} {
        error "no Input hold section"
    }
    set open [lsearch -exact -start $start $lines "```"]
    set close [lsearch -exact -start [expr {$open + 1}] $lines "```"]
    if {$open < 0 || $close < 0} {
        error "no code block in the Input hold section"
    }
    return [lrange $lines [expr {$open + 1}] [expr {$close - 1}]]
}

test datasheet-5.1 {the page gives the SDC line for the data inputs of the cell} -body {
    set text [read_text [write_page [lib_folder]]]
    list [hold_block $text] \
        [regexp {with INSTANCE replaced by the instance name and CLOCK by the clock on its CLK pin\.} $text] \
        [regexp {without -rise_from the line would flag them as well\.\n$} $text]
} -result {{{set_multicycle_path -hold -end -1 -rise_from [get_clocks CLOCK] -to [get_pins {INSTANCE/A INSTANCE/B}]}} 1 1}

test datasheet-5.2 {the dual-rail page names both rails of every input} -body {
    hold_block [read_text [xor3_page [xor3_libs]]]
} -result {{set_multicycle_path -hold -end -1 -rise_from [get_clocks CLOCK] -to [get_pins {INSTANCE/A INSTANCE/A_N INSTANCE/B INSTANCE/B_N INSTANCE/C INSTANCE/C_N}]}}

test datasheet-5.3 {a page without the section fails the reader} -body {
    hold_block "# dom_and2_x1\n\n## Clock\n"
} -returnCodes error -result {no Input hold section}

# Lines of the Input hold section that come before its code block
proc hold_text {text} {
    set lines [split $text \n]
    set start [lsearch -exact $lines "## Input hold"]
    set open [lsearch -exact -start $start $lines "```"]
    if {$start < 0 || $open < 0} {
        error "no Input hold section with a code block"
    }
    return [join [lrange $lines $start $open] \n]
}

test datasheet-5.4 {each input's setup and hold at both corners, in ps, beside the SDC line} -body {
    set text [hold_text [read_text [write_page [lib_folder]]]]
    list [table_heading $text "input |"] [table_rows $text "input |"]
} -result {{input {tt setup_rising (ps)} {tt hold_falling (ps)} {ss setup_rising (ps)} {ss hold_falling (ps)}} {{A -38.00 25.70 -79.50 25.60} {B -25.70 19.60 -52.10 23.10}}}

test datasheet-5.5 {a missing setup_rising check fails and writes no page} -body {
    set lib [lib_folder {} {{timing_type : setup_rising;} {timing_type : setup_falling;}}]
    set out [file join [scratch] pages]
    set code [catch {datasheet::main [list -build [build_folder] -lib $lib -out $out -nopicture dom_and2_x1]} message]
    list $code $message [file exists $out]
} -match glob -result {1 {dom_and2_x1: *diode_domino__ss_100C_1v60.lib: cell dom_and2_x1 pin A has no setup_rising timing group from CLK} 0}

test datasheet-5.6 {a hold_falling check without its value fails} -body {
    write_page [lib_folder {{fall_constraint (scalar) { values ("0.0196000"); }} {}}]
} -returnCodes error -match glob -result {dom_and2_x1: *diode_domino__tt_025C_1v80.lib: cell dom_and2_x1 pin B hold_falling timing from CLK has no fall_constraint table}

test datasheet-5.7 {a garbled constraint value fails} -body {
    write_page [lib_folder {{values ("0.0257000")} {values ("0.02S7000")}}]
} -returnCodes error -match glob -result {dom_and2_x1: *diode_domino__tt_025C_1v80.lib: cell dom_and2_x1 pin A hold_falling timing from CLK fall_constraint: non-numeric entry '0.02S7000'}

test datasheet-5.8 {the dual-rail page gives the checks of every rail} -body {
    table_rows [read_text [xor3_page [xor3_libs]]] "input |"
} -result {{A -40.00 20.00 -40.00 20.00} {A_N -40.00 20.00 -40.00 20.00} {B -40.00 20.00 -40.00 20.00} {B_N -40.00 20.00 -40.00 20.00} {C -40.00 20.00 -40.00 20.00} {C_N -40.00 20.00 -40.00 20.00}}

# PICTURE
# Width and the first pixel's colour of a PNG; the first pixel of the first
# row is stored unfiltered whatever the row's filter.
proc png_facts {path} {
    set in [open $path rb]
    set data [read $in]
    close $in
    if {[string range $data 0 7] ne "\x89PNG\r\n\x1a\n"} {
        error "$path is not a PNG"
    }
    binary scan $data @16IIcc width height depth type
    set stream {}
    set position 8
    while {$position < [string length $data]} {
        binary scan $data @${position}Ia4 length kind
        if {$kind eq "IDAT"} {
            append stream [string range $data $position+8 [expr {$position + 7 + $length}]]
        }
        incr position [expr {12 + $length}]
    }
    binary scan [zlib decompress $stream] @1cucucu red green blue
    return [list $width $depth $type [list $red $green $blue]]
}

proc klayout_pipe {gds png} {
    if {[auto_execok klayout] eq ""} {
        error "klayout is not on PATH"
    }
    set script [file join $::root gen render.py]
    return [open |[list klayout -zz -r $script -rd gds=$gds -rd png=$png 2>@1] r]
}

# Exit code and output of a KLayout run
proc finish {pipe} {
    set output [read $pipe]
    set code [catch {close $pipe} message]
    return [list $code [string trim $output]]
}

# A second render runs beside the writer's own, and both pictures must match
test datasheet-3.1 {the picture is 600 pixels wide on white and reproducible} -body {
    set build [build_folder]
    set gds [file join $build gds dom_and2_x1.gds]
    file copy [file join $root build gds dom_and2_x1.gds] $gds
    set second [file join [scratch] second.png]
    set pipe [klayout_pipe $gds $second]
    set out [file join [scratch] pages]
    datasheet::main [list -build $build -lib [lib_folder] -out $out dom_and2_x1]
    set run [finish $pipe]
    set first [file join $out dom_and2_x1.png]
    list [lindex $run 0] [png_facts $first] [string equal [read_text $first] [read_text $second]] \
        [regexp {!\[dom_and2_x1 layout\]\(dom_and2_x1\.png\)} [read_text [file join $out dom_and2_x1.md]]]
} -result {0 {600 8 2 {255 255 255}} 1 1}

proc empty_gds {path} {
    set stamp [binary format S12 {125 1 1 0 0 0 125 1 1 0 0 0}]
    set records [list \
        [binary format SccS 6 0 2 600] \
        [binary format Scc 28 1 2]$stamp \
        [binary format Scca* 10 2 6 "EMPTY\0"] \
        [binary format SccH16H16 20 3 5 3E4189374BC6A7EF 3944B82FA09B5A51] \
        [binary format Scc 28 5 2]$stamp \
        [binary format Scca* 10 6 6 "blank\0"] \
        [binary format Scc 4 7 0] \
        [binary format Scc 4 4 0]]
    set out [open $path wb]
    puts -nonewline $out [join $records ""]
    close $out
}

test datasheet-3.2 {the render fails on a missing GDS and on an empty layout} -body {
    set folder [scratch]
    set empty [file join $folder empty.gds]
    empty_gds $empty
    set missing [klayout_pipe [file join $folder none.gds] [file join $folder none.png]]
    set blank [klayout_pipe $empty [file join $folder empty.png]]
    list [finish $missing] [finish $blank] [file exists [file join $folder empty.png]]
} -match glob -result {{1 {render: no GDS at */none.gds}} {1 {render: */empty.gds: top cell blank is empty}} 0}

test datasheet-4.6 {a cell with 4 by 4 tables says so, and a 5 by 5 one says nothing} -body {
    set lib [xor3_libs]
    set coarse [read_text [xor3_page $lib x1 "table 4"]]
    set full [read_text [xor3_page $lib x1]]
    list [regexp {hold 4 by 4 points, where the other cells hold 5 by 5} $coarse] [regexp {4 by 4} $full]
} -result {1 0}

cleanupTests
