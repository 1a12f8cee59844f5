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

test plan-1.8 {table sizes just outside 4 and 5 points a side fail} -body {
    lmap size {3 6} {
        catch {cells::plan dom_and2_x1 [concat $good [list table $size]]} message
        set message
    }
} -result {{dom_and2_x1: field 'table' takes 4 or 5 points a side, not '3'} {dom_and2_x1: field 'table' takes 4 or 5 points a side, not '6'}}

test plan-1.9 {a garbled table size fails} -body {
    cells::plan dom_and2_x1 [concat $good {table four}]
} -returnCodes error -result {dom_and2_x1: field 'table' is not a positive number: 'four'}

test plan-1.10 {tables are 5 points a side unless the cell gives 4} -body {
    list [cells::table_points $good] [cells::table_points [concat $good {table 4}]] \
        [dict exists [cells::plan dom_and2_x1 [concat $good {table 4}]] fingers]
} -result {5 4 1}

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

test precharge-1.2 {at two fingers the cell carries the n2 pfet as well} -body {
    set plan [cells::plan dom_maj3_x4 {function maj3 drive x4 keeper_ratio 0.3}]
    list [dict get $plan precharged] [dict get [cells::devices $plan] MPRE_n2]
} -result {n2 {W 0.42 L 0.15 m 1}}

test precharge-1.4 {a secondary precharge on a node the network lacks is refused, naming the cell} -body {
    set saved $cells::functions
    dict set cells::functions maj3 precharge {n2 n7}
    set failed [catch {cells::plan dom_maj3_x2 {function maj3 drive x2 keeper_ratio 0.3}} message]
    set cells::functions $saved
    list $failed $message
} -result {1 {dom_maj3_x2: secondary precharge on 'n7', which is not an internal node of the evaluate network (n1, n2)}}

test precharge-1.5 {a dynamic node is no internal node to precharge} -body {
    set saved $cells::functions
    dict set cells::functions maj3 precharge {dynamic}
    set failed [catch {cells::plan dom_maj3_x1 {function maj3 drive x1 keeper_ratio 0.3}} message]
    set cells::functions $saved
    list $failed $message
} -result {1 {dom_maj3_x1: secondary precharge on 'dynamic', which is not an internal node of the evaluate network (n1, n2)}}

test precharge-1.3 {cells with no precharged node have no such instance} -body {
    lsearch -all -inline [dict keys [cells::devices [cells::plan dom_ao21_x1 {function ao21 drive x1 keeper_ratio 0.3}]]] MPRE_*
} -result {}

# DUAL RAIL
proc with_rails {rails inputs body} {
    set saved $cells::functions
    dict set cells::functions xor3 rails $rails
    dict set cells::functions xor3 inputs $inputs
    set code [catch {uplevel 1 $body} result]
    set cells::functions $saved
    return -code $code $result
}
set xor3_inputs {A A_N B B_N C C_N}
set xor3_good {function xor3 drive x1 keeper_ratio 0.3}

test rails-1.1 {a dual-rail function missing A_N is refused, naming the cell} -body {
    with_rails {{A A_N} {B B_N} {C C_N}} {A B B_N C C_N} {
        cells::plan dom_xor3_dr_x1 $xor3_good
    }
} -returnCodes error -result {dom_xor3_dr_x1: rail A_N of pair {A A_N} is not an input}

test rails-1.2 {a rail that is not an input is refused} -body {
    with_rails {{A A_N} {B B_N} {C D_N}} $xor3_inputs {
        cells::plan dom_xor3_dr_x2 {function xor3 drive x2 keeper_ratio 0.3}
    }
} -returnCodes error -result {dom_xor3_dr_x2: rail D_N of pair {C D_N} is not an input}

test rails-1.3 {an input left out of every pair is refused} -body {
    with_rails {{A A_N} {B B_N}} $xor3_inputs {
        cells::plan dom_xor3_dr_x1 $xor3_good
    }
} -returnCodes error -result {dom_xor3_dr_x1: input C of a dual-rail function has no complement rail}

test rails-1.4 {an input in two pairs is refused} -body {
    with_rails {{A A_N} {B B_N} {C C_N} {A C}} $xor3_inputs {
        cells::plan dom_xor3_dr_x1 $xor3_good
    }
} -returnCodes error -result {dom_xor3_dr_x1: input A is in two rail pairs}

test rails-1.5 {the pairs of the library's xor3 plan cleanly} -body {
    set plan [cells::plan dom_xor3_dr_x4 {function xor3 drive x4 keeper_ratio 0.3}]
    list [dict get $plan outputs] [dict get $plan eval_fingers] [dict get $plan foot_fingers] \
        [dict get $plan precharged]
} -result {{Y Y_N} 1 2 {odd even}}

test rails-1.6 {each output stage gets its own devices, and odd and even their precharge pfets} -body {
    set devices [cells::devices [cells::plan dom_xor3_dr_x2 {function xor3 drive x2 keeper_ratio 0.3}]]
    list [dict get $devices MFOOT] [dict get $devices MKEEP_Y_N] [dict get $devices MPOUT_Y_N] \
        [dict get $devices MPRE_odd] [dict get $devices MPRE_even]
} -result {{W 0.84 L 0.15 m 2} {W 0.42 L 0.25 m 1} {W 1.0 L 0.15 m 2} {W 0.42 L 0.15 m 1} {W 0.42 L 0.15 m 1}}

# LEGAL INPUTS
# The legal expression of each dual-rail cell in signoff's configuration
proc configured_legal {} {
    set in [open [file join $::root signoff domino.toml]]
    set text [read $in]
    close $in
    set found [dict create]
    foreach block [lrange [regexp -all -inline -indices {\[\[cell\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text $start end]
        set next [string first {[[} $rest 2]
        if {$next > 0} {
            set rest [string range $rest 0 $next]
        }
        if {[regexp -line {^name = "([^"]+)"} $rest -> name] && [regexp -line {^legal = "([^"]+)"} $rest -> legal]} {
            dict set found $name $legal
        }
    }
    return $found
}

proc legal_count {expression pins} {
    set count 0
    foreach state [cells::states $pins] {
        incr count [cells::evaluate $expression $state]
    }
    return $count
}

test legal-1.1 {each configured xor3 legal expression allows 27 of the 64 input states} -body {
    set legal [configured_legal]
    lmap cell {dom_xor3_dr_x1 dom_xor3_dr_x2 dom_xor3_dr_x4} {
        legal_count [dict get $legal $cell] $xor3_inputs
    }
} -result {27 27 27}

test legal-1.2 {the configured expression is the generator's, and forbids exactly the states with a pair high} -body {
    set legal [configured_legal]
    set definition [cells::definition xor3]
    set wrong 0
    foreach state [cells::states $xor3_inputs] {
        set both [expr {([dict get $state A] && [dict get $state A_N]) || ([dict get $state B] && [dict get $state B_N])
            || ([dict get $state C] && [dict get $state C_N])}]
        if {[cells::evaluate [dict get $legal dom_xor3_dr_x1] $state] == $both} {
            incr wrong
        }
    }
    list [expr {[dict get $legal dom_xor3_dr_x1] eq [dict get $definition legal]}] $wrong
} -result {1 0}

test legal-1.3 {an expression that forgets one pair allows 36 states} -body {
    legal_count {!(A & A_N) & !(B & B_N)} $xor3_inputs
} -result 36

test legal-1.4 {a garbled legal expression fails} -body {
    legal_count {!(A & A_N) & !(B &} $xor3_inputs
} -returnCodes error -match glob -result *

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
} -result {dom_and2_x1 dom_and2_x2 dom_and2_x4 dom_ao21_x1 dom_ao21_x2 dom_ao21_x4 dom_maj3_x1 dom_maj3_x2 dom_maj3_x4 dom_xor3_dr_x1 dom_xor3_dr_x2 dom_xor3_dr_x4}

test library-1.6 {a layout that fails in Magic leaves no views of an earlier run behind} -body {
    set build [file join [scratch] build]
    foreach folder {mag gds lef} {
        file mkdir [file join $build $folder]
    }
    foreach path [list mag/dom_maj3_x4.mag gds/dom_maj3_x4.gds lef/dom_maj3_x4.lef] {
        set out [open [file join $build $path] w]
        puts $out "an earlier run"
        close $out
    }
    # Evaluate devices this narrow pass the plan, but no order routes
    set code [catch {generate::cell dom_maj3_x4 {function maj3 drive x4 keeper_ratio 0.5 l_eval 0.18 w_eval 0.42 w_nout 0.42} $build} message]
    list $code [string match {dom_maj3_x4: magic wrote no *} $message] [file exists [file join $build gds dom_maj3_x4.gds]]
} -result {1 1 0}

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
