package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tile tile.tcl]
set cases [file join $root tests cases]
set library [cells::load [file join $root library.tcl]]

# A build folder holding the committed LEFs and stand-in schematics
proc build_folder {cells} {
    set build [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        tile-[pid]-[clock microseconds]]
    file mkdir [file join $build lef] [file join $build schematic]
    foreach cell $cells {
        file copy [file join $::root lef $cell.lef] [file join $build lef]
        close [open [file join $build schematic $cell.spice] w]
    }
    return $build
}

set all {dom_and2_x1 dom_and2_x2 dom_and2_x4}

# PLACEMENT LISTS
test tile-1.1 {rows are read bottom first} -body {
    tile::read_placement [file join $cases two_rows.place] $library
} -result {{N {dom_and2_x1 dom_and2_x2}} {FS dom_and2_x4}}

test tile-1.2 {an unknown cell is refused} -body {
    tile::read_placement [file join $cases unknown_cell.place] $library
} -returnCodes error -match glob -result {*unknown_cell.place:1: unknown cell 'dom_nand9_x1', not in the library}

test tile-1.3 {a row with no cell is refused} -body {
    tile::read_placement [file join $cases empty_row.place] $library
} -returnCodes error -match glob -result {*empty_row.place:2: row has no cell}

test tile-1.4 {an unknown orientation is refused} -body {
    tile::read_placement [file join $cases bad_orientation.place] $library
} -returnCodes error -match glob -result {*bad_orientation.place:1: unknown orientation 'R90' (N or FS)}

test tile-1.5 {a garbled line is refused} -body {
    tile::read_placement [file join $cases garbled.place] $library
} -returnCodes error -match glob -result {*garbled.place:1: expected 'row ORIENTATION CELL ...'}

test tile-1.6 {a missing placement list is refused} -body {
    tile::read_placement [file join $cases no_such.place] $library
} -returnCodes error -match glob -result {placement list *no_such.place does not exist}

test tile-1.7 {a list with no rows is refused} -body {
    set path [file join [build_folder {}] empty.place]
    close [open $path w]
    tile::read_placement $path $library
} -returnCodes error -match glob -result {*empty.place: no rows}

# PLACEMENT
test tile-2.1 {a cell whose views are missing is refused} -body {
    set rows [tile::read_placement [file join $cases two_rows.place] $library]
    tile::plan two_rows $rows [build_folder {dom_and2_x1 dom_and2_x2}]
} -returnCodes error -match glob -result {missing cell view *dom_and2_x4.lef}

test tile-2.2 {a cell with a LEF but no schematic is refused} -body {
    set build [build_folder $all]
    file delete [file join $build schematic dom_and2_x2.spice]
    set rows [tile::read_placement [file join $cases two_rows.place] $library]
    tile::plan two_rows $rows $build
} -returnCodes error -match glob -result {missing cell view *dom_and2_x2.spice}

test tile-2.3 {cells abut left to right and the FS row is mirrored onto the rail} -body {
    set rows [tile::read_placement [file join $cases two_rows.place] $library]
    set plan [tile::plan two_rows $rows [build_folder $all]]
    list [dict get $plan instances] [dict get $plan width] [dict get $plan height]
} -result {{{dom_and2_x1 dom_and2_x1_0_0 N 0.0 0.0} {dom_and2_x2 dom_and2_x2_0_1 N 3.22 0.0} {dom_and2_x4 dom_and2_x4_1_0 FS 0.0 4.08}} 6.9 8.16}

test tile-2.4 {a pin of the mirrored row lands mirrored} -body {
    set rows [tile::read_placement [file join $cases two_rows.place] $library]
    set plan [tile::plan two_rows $rows [build_folder $all]]
    lassign [lindex [dict get [dict get $plan pins] A_1_0] 1] layer x1 y1 x2 y2
    list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}]
} -result {li1 3.825 5.990 3.995 6.880}

test tile-2.5 {the netlist instantiates each cell with its ports} -body {
    set rows [tile::read_placement [file join $cases two_rows.place] $library]
    dict get [tile::plan two_rows $rows [build_folder $all]] netlist
} -result {{Xdom_and2_x1_0_0 A_0_0 B_0_0 CLK_0_0 Y_0_0 VPWR VGND VNB dom_and2_x1} {Xdom_and2_x2_0_1 A_0_1 B_0_1 CLK_0_1 Y_0_1 VPWR VGND VNB dom_and2_x2} {Xdom_and2_x4_1_0 A_1_0 B_1_0 CLK_1_0 Y_1_0 VPWR VGND VNB dom_and2_x4}}

test tile-2.6 {a LEF off the column grid is refused} -body {
    set build [build_folder $all]
    file copy -force [file join $cases off_grid.lef] [file join $build lef dom_and2_x1.lef]
    set rows [tile::read_placement [file join $cases two_rows.place] $library]
    tile::plan two_rows $rows $build
} -returnCodes error -match glob -result {*dom_and2_x1.lef: width 3.300 um is not a whole number of 0.46 um columns}

test tile-2.7 {a LEF with no pin is refused} -body {
    tile::read_lef [file join $cases no_pin.lef]
} -returnCodes error -match glob -result {*no_pin.lef: no PIN}

# VERILOG MODEL
proc model_text {plan} {
    set path [file join [build_folder {}] model.v]
    tile::write_verilog $plan $::library test $path
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

test tile-3.1 {each instance's function is written on the array's own pins} -body {
    set rows [tile::read_placement [file join $cases two_rows.place] $library]
    regexp -all -inline -line {^ +assign .*$} [model_text [tile::plan two_rows $rows [build_folder $all]]]
} -result {{    assign Y_0_0 = CLK_0_0 & A_0_0 & B_0_0;} {    assign Y_0_1 = CLK_0_1 & A_0_1 & B_0_1;} {    assign Y_1_0 = CLK_1_0 & A_1_0 & B_1_0;}}

test tile-3.2 {an instance whose output is not a pin of the array is refused} -body {
    set rows [tile::read_placement [file join $cases two_rows.place] $library]
    set plan [tile::plan two_rows $rows [build_folder $all]]
    dict set plan pins [dict remove [dict get $plan pins] Y_0_1]
    model_text $plan
} -returnCodes error -result {two_rows: dom_and2_x2 has no output pin Y in its LEF}

test tile-3.3 {a function that names a pin the array lacks is refused} -body {
    set rows [tile::read_placement [file join $cases two_rows.place] $library]
    set plan [tile::plan two_rows $rows [build_folder $all]]
    dict set plan pins [dict remove [dict get $plan pins] B_1_0]
    model_text $plan
} -returnCodes error -result {two_rows: dom_and2_x4's function names B_1_0, which is no input of the array}

cleanupTests
