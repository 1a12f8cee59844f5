package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen libread.tcl]
set cases [file join $root tests cases]
set small [file join $cases small.lib]
set cell dom_and2_x1

proc scratch_file {name text} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        libread-[pid]-[clock microseconds]]
    file mkdir $folder
    set path [file join $folder $name]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

proc kit_liberty {corner} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib]
}

proc near {value expected {tolerance 1e-12}} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, expected $expected"
}

# SMALL LIBRARY
test libread-1.1 {cell area} -body {
    libread::area $small $cell
} -result 13.1376

test libread-1.2 {entry at a grid point} -body {
    libread::point [libread::timing_table $small $cell Y CLK cell_rise] 0.122474 0.0034085
} -result {value 0.098 grid 1}

# Halfway on both axes gives the mean of the four corners:
# (0.066 + 0.088 + 0.074 + 0.098) / 4 = 0.0815
test libread-1.3 {bilinear lookup halfway between points} -body {
    set table [libread::timing_table $small $cell Y CLK cell_rise]
    set point [libread::point $table [expr {(0.0531329 + 0.122474) / 2}] [expr {(0.0013 + 0.0034085) / 2}]]
    list [near [dict get $point value] 0.0815] [dict get $point grid]
} -result {ok 0}

# A quarter of the way from 0.0531329 to 0.122474 ns on the 0.0034085 pF
# column: 0.75 * 0.088 + 0.25 * 0.098 = 0.0905
test libread-1.4 {linear along the slew axis at a load point} -body {
    set table [libread::timing_table $small $cell Y CLK cell_rise]
    near [libread::lookup $table [expr {0.0531329 + 0.25 * (0.122474 - 0.0531329)}] 0.0034085] 0.0905
} -result ok

test libread-1.5 {a table with no index takes its template's} -body {
    set table [libread::timing_table $small $cell Y B rise_transition]
    list [dict get $table axes] [lindex [dict get $table index] 1] [libread::lookup $table 0.01 0.0005]
} -result {{input_net_transition total_output_net_capacitance} {0.0005 0.0013 0.0034085 0.0089 0.0232} 0.1187}

test libread-1.6 {pin direction and capacitance} -body {
    list [libread::direction $small $cell A] [libread::capacitance $small $cell A] \
        [libread::direction $small $cell Y] [libread::pins $small $cell]
} -result {input 0.001163 output {A B CLK Y}}

test libread-1.7 {leakage of the cell and of each state} -body {
    list [libread::cell_leakage $small $cell] [libread::leakage_states $small $cell]
} -result {0.0231 {!CLK&!A&!B 0.0412 CLK&A&B 0.005}}

test libread-1.8 {operating conditions and units} -body {
    list [libread::operating_conditions $small] [dict get [libread::units $small] capacitive_load_unit]
} -result {{name tt_025C_1v80 process 1.0 voltage 1.8 temperature 25.0} {1.0 pf}}

test libread-1.9 {internal power entry} -body {
    libread::point [libread::power_table $small $cell Y A rise_power] 0.122474 0.0034085
} -result {value 0.019344 grid 1}

test libread-1.10 {clock pulse width tables} -body {
    set rise [libread::timing_table $small $cell CLK CLK rise_constraint min_pulse_width]
    set fall [libread::timing_table $small $cell CLK CLK fall_constraint min_pulse_width]
    list [dict get $rise axes] [dict get $rise index] [dict get $rise values] [dict get $fall values]
} -result {related_pin_transition {{0.01 0.0531329 0.122474 0.282311 0.650743}} {{0.142 0.155 0.213 0.479 1.084572}} {{0.161 0.174 0.236 0.492 1.121}}}

test libread-1.11 {supply pins} -body {
    libread::supply_pins $small $cell
} -result {VPWR primary_power VGND primary_ground VNB pwell}

test libread-1.12 {a setup or hold table is not looked up by slew and load} -body {
    libread::lookup [libread::timing_table $small $cell A CLK rise_constraint] 0.650743 0.01
} -returnCodes error -match glob -result {*small.lib: cell dom_and2_x1 pin A timing from CLK rise_constraint: axis constrained_pin_transition is neither a slew nor a load}

test libread-1.13 {pulse widths at the datasheet slew, a grid point} -body {
    set rise [libread::timing_table $small $cell CLK CLK rise_constraint min_pulse_width]
    set fall [libread::timing_table $small $cell CLK CLK fall_constraint min_pulse_width]
    list [libread::point $rise 0.122474 0.0034085] [libread::point $fall 0.122474 0.0034085]
} -result {{value 0.213 grid 1} {value 0.236 grid 1}}

# Halfway from 0.0531329 to 0.122474 ns: (0.155 + 0.213) / 2 = 0.184 for
# CLK high. A quarter of the way: 0.75 * 0.174 + 0.25 * 0.236 = 0.1895 for
# CLK low. The load does not enter a table of one slew axis.
test libread-1.14 {pulse widths between two slews} -body {
    set rise [libread::timing_table $small $cell CLK CLK rise_constraint min_pulse_width]
    set fall [libread::timing_table $small $cell CLK CLK fall_constraint min_pulse_width]
    set high [libread::point $rise [expr {(0.0531329 + 0.122474) / 2}] 0.0232]
    set low [libread::point $fall [expr {0.0531329 + 0.25 * (0.122474 - 0.0531329)}] 0.0005]
    list [near [dict get $high value] 0.184] [dict get $high grid] [near [dict get $low value] 0.1895] [dict get $low grid]
} -result {ok 0 ok 0}

test libread-1.15 {a timing group is also found without its timing_type} -body {
    libread::lookup [libread::timing_table $small $cell CLK CLK fall_constraint] 0.650743 0.0034085
} -result 1.121

# ERRORS
test libread-2.1 {slew outside the table} -body {
    libread::lookup [libread::timing_table $small $cell Y CLK cell_rise] 0.7 0.0034085
} -returnCodes error -match glob -result {*small.lib: cell dom_and2_x1 pin Y timing from CLK cell_rise: slew 0.7 ns is outside the table (0.01 to 0.650743)}

test libread-2.2 {load outside the table} -body {
    libread::lookup [libread::timing_table $small $cell Y CLK cell_rise] 0.122474 0.0001
} -returnCodes error -match glob -result {*small.lib: * load 0.0001 pF is outside the table (0.0005 to 0.0232)}

test libread-2.3 {missing cell} -body {
    libread::area $small dom_and2_x9
} -returnCodes error -match glob -result {*small.lib: no cell dom_and2_x9}

test libread-2.4 {missing pin} -body {
    libread::timing_table $small $cell X CLK cell_rise
} -returnCodes error -match glob -result {*small.lib: cell dom_and2_x1 has no pin X}

test libread-2.5 {missing arc} -body {
    libread::power_table $small $cell Y D rise_power
} -returnCodes error -match glob -result {*small.lib: cell dom_and2_x1 pin Y has no internal_power group from D}

test libread-2.6 {missing table} -body {
    libread::timing_table $small $cell Y A cell_fall
} -returnCodes error -match glob -result {*small.lib: cell dom_and2_x1 pin Y timing from A has no cell_fall table}

test libread-2.7 {values row of the wrong length} -body {
    libread::timing_table [file join $cases short_row.lib] $cell Y CLK cell_rise
} -returnCodes error -match glob -result {*short_row.lib: * cell_rise: values row 2 has 2 entries for 3 index_2 points}

test libread-2.8 {non-numeric entry} -body {
    libread::timing_table [file join $cases not_a_number.lib] $cell Y CLK cell_rise
} -returnCodes error -match glob -result {*not_a_number.lib: * cell_rise: non-numeric entry 'nan'}

test libread-2.9 {unparsed text} -body {
    libread::area [file join $cases garbled.lib] $cell
} -returnCodes error -match glob -result {*garbled.lib:11: unparsed text '='}

test libread-2.10 {missing file} -body {
    libread::area [file join $cases no_such.lib] $cell
} -returnCodes error -match glob -result {*no_such.lib: no such Liberty file}

test libread-2.11 {missing attribute} -body {
    libread::capacitance $small $cell Y
} -returnCodes error -match glob -result {*small.lib: cell dom_and2_x1 pin Y has no capacitance}

test libread-2.12 {a file cut short inside a cell} -body {
    set in [open $small]
    set text [read $in]
    close $in
    libread::area [scratch_file cut.lib [string range $text 0 [string first {pin ("Y")} $text]-1]] $cell
} -returnCodes error -match glob -result {*cut.lib: 30 opening and 28 closing braces}

test libread-2.13 {a cell closed by the library's brace} -body {
    set text "library (open) \{\n cell (c) \{\n area : 1.0;\n\}\n"
    libread::area [scratch_file open.lib $text] c
} -returnCodes error -match glob -result {*open.lib: 2 opening and 1 closing braces}

test libread-2.14 {too few values rows} -body {
    set text "library (rows) {\n lu_table_template (t) { variable_1 : input_net_transition;\
        variable_2 : total_output_net_capacitance; index_1(\"1, 2\"); index_2(\"1, 2\"); }\n\
        cell (c) { pin (Y) { timing () { related_pin : A; cell_rise (t) { values(\"1, 2\"); } } } }\n}\n"
    libread::timing_table [scratch_file rows.lib $text] c Y A cell_rise
} -returnCodes error -match glob -result {*rows.lib: * cell_rise: 1 values rows for 2 index_1 points}

test libread-2.15 {an attribute with no semicolon} -body {
    set text "library (semicolon) {\n cell (c) {\n area : 1.0\n }\n}\n"
    libread::area [scratch_file semicolon.lib $text] c
} -returnCodes error -match glob -result {*semicolon.lib:4: expected ; at '\}'}

test libread-2.16 {table template not defined} -body {
    set text "library (template) {\n cell (c) { pin (Y) { timing () { related_pin : A; cell_rise (t) { values(\"1\"); } } } }\n}\n"
    libread::timing_table [scratch_file template.lib $text] c Y A cell_rise
} -returnCodes error -match glob -result {*template.lib: no table template named t}

test libread-2.17 {no timing group of the asked timing_type} -body {
    libread::timing_table $small $cell A CLK rise_constraint min_pulse_width
} -returnCodes error -match glob -result {*small.lib: cell dom_and2_x1 pin A has no min_pulse_width timing group from CLK}

test libread-2.18 {pulse width slew outside the table} -body {
    libread::lookup [libread::timing_table $small $cell CLK CLK rise_constraint min_pulse_width] 1.5 0.0034085
} -returnCodes error -match glob -result {*small.lib: cell dom_and2_x1 pin CLK min_pulse_width timing from CLK rise_constraint: slew 1.5 ns is outside the table (0.01 to 0.650743)}

# KIT LIBERTY
test libread-3.1 {kit and2_1 at tt, A to X at a grid point} -body {
    set kit [kit_liberty tt_025C_1v80]
    set rise [libread::point [libread::timing_table $kit sky130_fd_sc_hd__and2_1 X A cell_rise] 0.122474 0.0034085]
    set fall [libread::point [libread::timing_table $kit sky130_fd_sc_hd__and2_1 X A cell_fall] 0.122474 0.0034085]
    list $rise $fall
} -result {{value 0.1408894 grid 1} {value 0.1699008 grid 1}}

# and2_2 has loads 1.45455 and 4.2314 fF on either side of 3.4085 fF. On the
# 0.122474 ns row: 0.1438027 + (3.4085 - 1.45455) / (4.2314 - 1.45455)
# * (0.1580598 - 0.1438027) = 0.1538348
test libread-3.2 {kit and2_2 at tt is interpolated on the load axis} -body {
    set kit [kit_liberty tt_025C_1v80]
    set point [libread::point [libread::timing_table $kit sky130_fd_sc_hd__and2_2 X A cell_rise] 0.122474 0.0034085]
    list [near [dict get $point value] 0.1538348 1e-7] [dict get $point grid]
} -result {ok 0}

test libread-3.3 {kit area, leakage and pin capacitance} -body {
    set kit [kit_liberty tt_025C_1v80]
    list [libread::area $kit sky130_fd_sc_hd__and2_1] [libread::cell_leakage $kit sky130_fd_sc_hd__and2_1] \
        [libread::capacitance $kit sky130_fd_sc_hd__and2_1 A] [libread::operating_conditions $kit]
} -result {6.256 0.002665008 0.001462 {name tt_025C_1v80 process 1.0 voltage 1.8 temperature 25.0}}

test libread-3.4 {a kit cell is read in under two seconds} -body {
    set kit [kit_liberty ss_100C_1v60]
    set microseconds [lindex [time {libread::area $kit sky130_fd_sc_hd__and2_4}] 0]
    expr {$microseconds < 2e6 ? "fast" : "$microseconds us"}
} -result fast

# The kit floors its widths at the full swing time of the clock ramp:
# 0.5 / 0.6 = 0.8333333 and 1.5 / 0.6 = 2.5 ns.
test libread-3.5 {kit dfxtp_1 pulse widths at tt} -body {
    set kit [kit_liberty tt_025C_1v80]
    set rise [libread::timing_table $kit sky130_fd_sc_hd__dfxtp_1 CLK CLK rise_constraint min_pulse_width]
    set fall [libread::timing_table $kit sky130_fd_sc_hd__dfxtp_1 CLK CLK fall_constraint min_pulse_width]
    list [dict get $rise index] [dict get $rise values] [dict get $fall values]
} -result {{{0.01 0.5 1.5}} {{0.1686861 0.8333333 2.5}} {{0.2082325 0.8333333 2.5}}}

cleanupTests
