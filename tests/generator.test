package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen generate.tcl]
source [file join $root gen layout domino.tcl]

proc scratch {} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        generator-[pid]-[clock microseconds]]
    file mkdir $folder
    return $folder
}

proc library_file {text} {
    set path [file join [scratch] library.tcl]
    set out [open $path w]
    puts $out $text
    close $out
    return $path
}

set good {function and2 drive x1 keeper_ratio 0.3}

# PARAMETER SETS
test plan-1.1 {a good parameter set gives a plan} -body {
    dict get [cells::plan dom_and2_x1 $good] fingers
} -result 1

test plan-1.2 {missing field} -body {
    cells::plan dom_and2_x1 {function and2 drive x1}
} -returnCodes error -result {dom_and2_x1: missing field 'keeper_ratio'}

test plan-1.3 {unknown field} -body {
    cells::plan dom_and2_x1 [concat $good {keeper_width 0.5}]
} -returnCodes error -result {dom_and2_x1: unknown field 'keeper_width'}

test plan-1.4 {unknown function} -body {
    cells::plan dom_or2_x1 {function or2 drive x1 keeper_ratio 0.3}
} -returnCodes error -result {dom_or2_x1: unknown function 'or2'}

test plan-1.5 {non-numeric value} -body {
    cells::plan dom_and2_x1 {function and2 drive x1 keeper_ratio strong}
} -returnCodes error -result {dom_and2_x1: field 'keeper_ratio' is not a positive number: 'strong'}

test plan-1.6 {device just under the least width} -body {
    cells::plan dom_and2_x1 [concat $good {w_pre 0.415}]
} -returnCodes error -result {dom_and2_x1: field 'w_pre' gives a device 0.415 um wide, under the least width 0.42 um}

test plan-1.7 {device at the least width is drawn} -body {
    dict get [cells::plan dom_and2_x1 [concat $good {w_pre 0.42 w_nout 0.42}]] w_pre
} -result 0.42

test plan-1.8 {unknown drive} -body {
    cells::plan dom_and2_x3 {function and2 drive x3 keeper_ratio 0.3}
} -returnCodes error -result {dom_and2_x3: unknown drive 'x3' (field 'drive' takes x1, x2 or x4)}

test plan-1.9 {name must match function and drive} -body {
    cells::plan dom_and2_x2 $good
} -returnCodes error -result {dom_and2_x2: name does not match function and drive (expected dom_and2_x1)}

test plan-1.10 {evaluate width just past the template's room} -body {
    cells::plan dom_and2_x1 [concat $good {w_eval 0.845}]
} -returnCodes error -result {dom_and2_x1: field 'w_eval' gives 0.845 um, over the 0.84 um that the template has room for}

test plan-1.11 {a keeper ratio so weak that the keeper outgrows the cell} -body {
    cells::plan dom_and2_x1 {function and2 drive x1 keeper_ratio 0.018}
} -returnCodes error -match glob -result {dom_and2_x1: field 'l_keep' gives 4.* um, over the 4.0 um that the template has room for}

test plan-1.12 {output nfet wider than the evaluate nfets} -body {
    cells::plan dom_and2_x1 [concat $good {w_eval 0.5 w_nout 0.55}]
} -returnCodes error -result {dom_and2_x1: field 'w_nout' is wider than w_eval, which the layout does not allow}

# KEEPER SIZE
# The ratio is over one evaluate nfet of 0.84/0.15, a W/L of 5.6.
test keeper-1.1 {a weak keeper keeps 0.42 um and stretches its length} -body {
    set plan [cells::plan dom_and2_x1 {function and2 drive x1 keeper_ratio 0.1}]
    list [dict get $plan w_keep] [dict get $plan l_keep]
} -result {0.42 0.75}

test keeper-1.2 {a strong keeper keeps 0.15 um and widens} -body {
    set plan [cells::plan dom_and2_x1 {function and2 drive x1 keeper_ratio 0.6}]
    list [dict get $plan w_keep] [dict get $plan l_keep]
} -result {0.505 0.15}

test keeper-1.3 {the schematic gets the keeper and finger counts} -body {
    set plan [cells::plan dom_and2_x4 {function and2 drive x4 keeper_ratio 0.1}]
    set devices [cells::devices $plan]
    list [dict get $devices MKEEP] [dict get $devices MPOUT m] [dict get $devices MNOUT m] \
        [dict get $devices MA m] [dict get $devices MFOOT m]
} -result {{W 0.42 L 0.375 m 1} 4 4 2 2}

# x4's two evaluate fingers count together, so its keeper is twice as strong
test keeper-1.4 {the ratio is over all evaluate fingers} -body {
    set x2 [cells::plan dom_and2_x2 {function and2 drive x2 keeper_ratio 0.3}]
    set x4 [cells::plan dom_and2_x4 {function and2 drive x4 keeper_ratio 0.3}]
    list [dict get $x2 w_keep] [dict get $x2 l_keep] [dict get $x4 w_keep] [dict get $x4 l_keep]
} -result {0.42 0.25 0.505 0.15}

test keeper-1.5 {the ratio is over the evaluate device at its own length} -body {
    set short [cells::plan dom_maj3_x1 {function maj3 drive x1 keeper_ratio 0.3}]
    set long [cells::plan dom_maj3_x1 {function maj3 drive x1 keeper_ratio 0.3 l_eval 0.18}]
    list [dict get $short l_keep] [dict get $long l_keep] [dict get [cells::devices $long] MA L] \
        [dict get [cells::devices $long] MFOOT L]
} -result {0.25 0.3 0.18 0.15}

test precharge-1.1 {dom_maj3 at one finger carries the n2 precharge pfet} -body {
    set plan [cells::plan dom_maj3_x2 {function maj3 drive x2 keeper_ratio 0.3}]
    list [dict get $plan precharged] [dict get [cells::devices $plan] MPRE_n2]
} -result {n2 {W 0.42 L 0.15 m 1}}

test precharge-1.2 {at two fingers the pfet is left out of the schematic} -body {
    set plan [cells::plan dom_maj3_x4 {function maj3 drive x4 keeper_ratio 0.3}]
    list [dict get $plan precharged] [dict get [cells::devices $plan] MPRE_n2]
} -result {{} {omit 1}}

test precharge-1.3 {cells with no precharged node have no such instance} -body {
    lsearch -all -inline [dict keys [cells::devices [cells::plan dom_ao21_x1 {function ao21 drive x1 keeper_ratio 0.3}]]] MPRE_*
} -result {}

# LIBRARY FILE
test library-1.1 {a line with an odd field list is refused} -body {
    cells::load [library_file "cell dom_and2_x1 function and2 drive"]
} -returnCodes error -result {dom_and2_x1: fields must come in name and value pairs}

test library-1.2 {a cell listed twice is refused} -body {
    cells::load [library_file "cell dom_and2_x1 $good\ncell dom_and2_x1 $good"]
} -returnCodes error -result {dom_and2_x1: cell is listed twice}

test library-1.3 {a bad cell stops the generator before anything is written} -body {
    set build [file join [scratch] build]
    set library [library_file "cell dom_and2_x1 $good\ncell dom_and2_x2 function and2 drive x2"]
    set code [catch {generate::main [list -library $library -build $build]} message]
    list $code $message [file exists $build]
} -result {1 {dom_and2_x2: missing field 'keeper_ratio'} 0}

test library-1.4 {a cell missing from the library is refused} -body {
    generate::main [list -library [library_file "cell dom_and2_x1 $good"] -build [scratch] dom_and2_x9]
} -returnCodes error -match glob -result {dom_and2_x9: not in *}

test library-1.5 {the project library plans cleanly} -body {
    set cells [cells::load [file join $root library.tcl]]
    set names {}
    dict for {name params} $cells {
        cells::plan $name $params
        lappend names $name
    }
    set names
} -result {dom_and2_x1 dom_and2_x2 dom_and2_x4 dom_ao21_x1 dom_ao21_x2 dom_ao21_x4 dom_maj3_x1 dom_maj3_x2 dom_maj3_x4}

# KIT
test kit-1.1 {a kit other than sky130A is refused} -body {
    set saved [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
    set ::env(PDK) nokit
    set code [catch {generate::magicrc} message]
    if {$saved eq ""} { unset ::env(PDK) } else { set ::env(PDK) $saved }
    list $code $message
} -result {1 {kit nokit is not supported, the cells are drawn for sky130A}}

# FUNCTIONS
test function-1.1 {a function is true only where its product holds} -body {
    lmap state [cells::states {CLK A B}] {cells::evaluate {CLK & A & B} $state}
} -result {0 0 0 0 0 0 0 1}

test function-1.2 {Liberty's + and * read as or and and} -body {
    lmap state [cells::states {A B}] {cells::evaluate {(A+B)*!A} $state}
} -result {0 1 0 0}

test function-1.3 {a function naming a pin with no value fails} -body {
    cells::evaluate {CLK & A & C} {CLK 1 A 1 B 1}
} -returnCodes error -result {function 'CLK & A & C' names C, which has no value}

test function-1.4 {a garbled function fails} -body {
    cells::evaluate {CLK & A'} {CLK 1 A 1}
} -returnCodes error -result {cannot read function 'CLK & A''}
cleanupTests
