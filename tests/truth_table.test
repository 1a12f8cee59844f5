package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests truth_table.tcl]

set cell dom_xor3_dr_x2
set netlist [file join $root build extracted $cell.spice]
set xor3 [cells::definition xor3]

proc scratch {} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        truth-table-[pid]-[clock microseconds]]
    file mkdir $folder
    return $folder
}

proc netlist_text {} {
    if {![file isfile $::netlist]} {
        error "no extracted netlist $::netlist"
    }
    set in [open $::netlist]
    set text [read $in]
    close $in
    return $text
}

proc write_netlist {text} {
    set path [file join [scratch] $::cell.spice]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# A copy of the extracted netlist with one string replaced
proc netlist_copy {old new} {
    set text [netlist_text]
    if {[string first $old $text] < 0} {
        error "$::netlist has no '$old' to replace"
    }
    return [write_netlist [string map [list $old $new] $text]]
}

# A copy whose devices have Y and Y_N swapped, the ports left as they are
proc swapped_outputs {} {
    set lines {}
    set swapped 0
    foreach line [split [netlist_text] \n] {
        if {![string match -nocase .subckt* $line]} {
            set words [lmap word [split $line " "] {
                switch -- $word {
                    Y   { incr swapped; string cat Y_N }
                    Y_N { incr swapped; string cat Y }
                    default { set word }
                }
            }]
            set line [join $words " "]
        }
        lappend lines $line
    }
    if {!$swapped} {
        error "$::netlist: no device on Y or Y_N"
    }
    return [write_netlist [join $lines \n]]
}

# Each output of each state as 0 or 1 by the rail it sits at, or its value
proc levels {results vdds} {
    set shown {}
    dict for {corner states} $results {
        set vdd [dict get $vdds $corner]
        dict for {label outputs} $states {
            set levels {}
            dict for {output value} $outputs {
                lappend levels $output [expr {$value <= 0.1 * $vdd ? 0 : ($value >= 0.9 * $vdd ? 1 : $value)}]
            }
            lappend shown $corner $label $levels
        }
    }
    return $shown
}

set vdds {tt_025C_1v80 1.8 ss_100C_1v60 1.6 sf_125C_1v95 1.95}

# THE STATE THAT SIGNOFF LEFT OUT
# signoff's logic deck of dom_xor3_dr_x2 at sf never holds 110 in evaluate;
# its decks at tt and ss do, and the run covers all three.
test truth-1.1 {dom_xor3_dr_x2 on 110 holds Y low and raises Y_N at tt, ss and sf} -body {
    levels [truth_table::run $cell 110 {tt_025C_1v80 ss_100C_1v60 sf_125C_1v95} $netlist [scratch]] $vdds
} -result {tt_025C_1v80 110 {Y 0 Y_N 1} ss_100C_1v60 110 {Y 0 Y_N 1} sf_125C_1v95 110 {Y 0 Y_N 1}}

test truth-1.2 {a cell whose outputs are swapped inside fails, each wrong output named} -body {
    truth_table::run $cell 110 tt_025C_1v80 [swapped_outputs] [scratch]
} -returnCodes error -result {dom_xor3_dr_x2: tt_025C_1v80 110 Y in evaluate: 1.800 V where 0 was expected; tt_025C_1v80 110 Y_N in evaluate: 0.000 V where 1 was expected}

test truth-1.3 {a netlist without an output port fails before ngspice runs} -body {
    set cut [netlist_copy ".subckt $cell A A_N B B_N C C_N CLK Y Y_N" ".subckt $cell A A_N B B_N C C_N CLK Y"]
    truth_table::run $cell 110 tt_025C_1v80 $cut [scratch]
} -returnCodes error -match glob -result {dom_xor3_dr_x2: port Y_N is not on the subcircuit in *}

test truth-1.4 {a missing netlist fails} -body {
    truth_table::run $cell 110 tt_025C_1v80 [file join [scratch] none.spice] [scratch]
} -returnCodes error -match glob -result {dom_xor3_dr_x2: no extracted netlist */none.spice*}

# JUDGING
test judge-1.1 {a right truth table has no miss} -body {
    truth_table::judge $xor3 {110 xxx} 1.8 {y_0_pre 0.0 y_0_eval 0.01 y_n_0_pre 0.0 y_n_0_eval 1.79 y_1_pre 0.0 y_1_eval 0.0 y_n_1_pre 0.0 y_n_1_eval 0.0}
} -result {}

test judge-1.2 {an output between the rails and an output high in precharge are misses} -body {
    truth_table::judge $xor3 110 1.8 {y_0_pre 0.5 y_0_eval 0.0 y_n_0_pre 0.0 y_n_0_eval 1.5}
} -result {{110 Y in precharge: 0.500 V, between the rails} {110 Y_N in evaluate: 1.500 V, between the rails}}

test judge-1.3 {the expected levels come from the function} -body {
    lmap label {110 111 xxx 0x1} {truth_table::expected $xor3 [logic_states::state $xor3 $label]}
} -result {{Y 0 Y_N 1} {Y 1 Y_N 0} {Y 0 Y_N 0} {Y 0 Y_N 0}}

# STATES
test state-1.1 {a label gives both rails of each pair} -body {
    logic_states::state $xor3 1x0
} -result {A 1 A_N 0 B 0 B_N 0 C 0 C_N 1}

test state-1.2 {a label of the wrong length fails} -body {
    logic_states::state $xor3 11
} -returnCodes error -result {state '11' does not give one character for each of A B C}

test state-1.3 {a label with another character fails} -body {
    logic_states::state $xor3 1z0
} -returnCodes error -result {state '1z0': 'z' is not 0, 1 or x}

test state-1.4 {x on a single-rail input fails} -body {
    logic_states::state [cells::definition and2] x1
} -returnCodes error -result {state 'x1': A has no complement rail to be low with it}

test state-1.5 {the deck holds one cycle a state with the inputs set in precharge} -body {
    set corner {name tt_025C_1v80 process tt vdd 1.8 temp 25}
    set text [truth_table::deck $cell $xor3 {110 xxx} $corner $netlist {}]
    lsearch -all -inline -regexp [split $text \n] {^(Va |Vc_n|Vclk|\.option|tran)}
} -result {{.option gmin=1e-15} {Va a 0 pwl(0.0 0.0 0.5n 0.0 0.55n 1.8 5.5n 1.8 5.55n 0.0)} {Vc_n c_n 0 pwl(0.0 0.0 0.5n 0.0 0.55n 1.8 5.5n 1.8 5.55n 0.0)} {Vclk clk 0 pwl(0.0 0.0 2n 0.0 2.05n 1.8 5n 1.8 5.05n 0.0 7n 0.0 7.05n 1.8 10n 1.8 10.05n 0.0)} {tran 2p 10.5n 0 10p}}

cleanupTests
