package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc sizing cases.tcl]
set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

proc labels {inputs states} {
    return [lsort [lmap state $states {sizing::label $inputs $state}]]
}

proc sorted {vectors} {
    return [lsort [lmap vector $vectors {lsort $vector}]]
}

set and2 {CLK & A & B}
set ao21 {CLK & ((A1 & A2) | B1)}
set maj3 {CLK & ((A & B) | (B & C) | (A & C))}

# VECTORS
test vectors-1.1 {and2 glitches on every state but A and B high} -body {
    labels {A B} [sizing::glitch_vectors $and2 {A B}]
} -result {00 01 10}

test vectors-1.2 {and2 contends with A and B high} -body {
    sizing::contention_vectors $and2 {A B}
} -result {{A B}}

test vectors-1.3 {the and2 entry of the function table gives the same vectors} -body {
    set entry [dict get $cells::functions and2]
    list [labels {A B} [sizing::glitch_vectors [dict get $entry function] [dict get $entry inputs]]] \
        [sizing::contention_vectors [dict get $entry function] [dict get $entry inputs]]
} -result {{00 01 10} {{A B}}}

test vectors-1.4 {ao21 glitches on every state that leaves Y low} -body {
    labels {A1 A2 B1} [sizing::glitch_vectors $ao21 {A1 A2 B1}]
} -result {000 010 100}

test vectors-1.5 {ao21 contends through each of its two paths alone} -body {
    sorted [sizing::contention_vectors $ao21 {A1 A2 B1}]
} -result {{A1 A2} B1}

test vectors-1.6 {maj3 glitches with at most one input high} -body {
    labels {A B C} [sizing::glitch_vectors $maj3 {A B C}]
} -result {000 001 010 100}

test vectors-1.7 {maj3 contends with each pair, never with all three} -body {
    sorted [sizing::contention_vectors $maj3 {A B C}]
} -result {{A B} {A C} {B C}}

test vectors-1.8 {sharing pairs every state with every state that leaves Y low} -body {
    list [llength [sizing::sharing_pairs $and2 {A B}]] [llength [sizing::sharing_pairs $ao21 {A1 A2 B1}]] \
        [llength [sizing::sharing_pairs $maj3 {A B C}]]
} -result {12 24 32}

test vectors-1.9 {a function that is true with its inputs low fails} -body {
    sizing::glitch_vectors {CLK & (A | !B)} {A B}
} -returnCodes error -result {function 'CLK & (A | !B)' is true with every input low}

# WAVEFORMS
test waves-1.1 {the glitch starts 0.45 ns after CLK reaches VPWR, with a 200 ps top} -body {
    sizing::pulse [sizing::limits [file join $root signoff domino.limits.toml]]
} -result {PWL(0 0 2.5n 0 2.55n {0.3*vdd} 2.75n {0.3*vdd} 2.8n 0)}

test waves-1.2 {a domino sharing input falls in precharge and rises 100 ps after CLK} -body {
    sizing::sharing_input rise 1 1
} -result {PWL(0 0 2.1n 0 2.15n {vdd} 4.1n {vdd} 4.15n 0 6.1n 0 6.15n {vdd} 8.1n {vdd} 8.15n 0)}

test waves-1.3 {a set sharing input changes once, in the second precharge} -body {
    sizing::sharing_input set 1 0
} -result {PWL(0 0 0.1n 0 0.15n {vdd} 4.1n {vdd} 4.15n 0)}

# KEEPER COPIES
set netlist [sizing::read_netlist [case sizing_cell.spice] dom_and2_x1 {A B}]

test copy-1.1 {the keeper is found by its gate and drain} -body {
    sizing::keeper_size $netlist sizing_cell.spice
} -result {0.42 0.25}

test copy-1.2 {a copy changes the name and the keeper W/L only} -body {
    set copy [sizing::copy $netlist dom_and2_x1 dom_and2_x1_r0p5 0.42 0.15]
    set before [split [string trim $netlist] \n]
    set after [split [string trim $copy] \n]
    lmap old $before new $after {expr {$old eq $new ? [continue] : $new}}
} -result {{.subckt dom_and2_x1_r0p5 A B CLK Y VPWR VGND VNB} {X4 VPWR Y dynamic VPWR sky130_fd_pr__pfet_01v8 ad=0.11 pd=1.4 as=0.06 ps=0.7 w=0.42 l=0.15} {.ends dom_and2_x1_r0p5}}

test copy-1.3 {an evaluate length changes A and B but not the foot} -body {
    set copy [sizing::copy $netlist dom_and2_x1 dom_and2_x1_r0p3 0.42 0.25 0.18]
    lmap line [split $copy \n] {expr {[string match {* l=0.18} $line] ? [lindex $line 0] : [continue]}}
} -result {X1 X2}

test copy-1.4 {a netlist with two keepers fails} -body {
    sizing::keeper_size [string map {X5 {X7 VPWR Y dynamic VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
X5}} $netlist] two_keepers.spice
} -returnCodes error -result {two_keepers.spice: 2 keepers (pfet_01v8, gate Y, drain dynamic), expected one}

test copy-1.5 {a netlist whose ports are out of order fails} -body {
    sizing::read_netlist [case sizing_cell.spice] dom_and2_x1 {B A}
} -returnCodes error -match glob -result {*ports are 'A B CLK Y VPWR VGND VNB', expected 'B A CLK Y VPWR VGND VNB'}

test copy-1.6 {the keeper at the library ratio is the drawn one} -body {
    list [sizing::planned_keeper dom_and2_x1 {function and2 drive x1 keeper_ratio 0.3} 0.3 ""] \
        [sizing::planned_keeper dom_and2_x4 {function and2 drive x4 keeper_ratio 0.3} 0.3 ""]
} -result {{0.42 0.25} {0.505 0.15}}

# DECKS
set corners [corners::read [file join $root signoff domino.limits.toml]]
set limits [sizing::limits [file join $root signoff domino.limits.toml]]

test deck-1.1 {a run deck loads its corner's section, temperature and supply} -body {
    set instances [sizing::cases glitch $and2 {A B} x1 0.3 dom_and2_x1_r0p3]
    set text [dict get [sizing::deck title $instances {/cells/dom_and2_x1_r0p3.spice} [lrange $corners 2 2] run $limits /models.lib] text]
    lrange [split $text \n] 0 6
} -result {title {} {.lib /models.lib sf} {.temp 125} {.include /cells/dom_and2_x1_r0p3.spice} {} {.param vdd = 1.95}}

test deck-1.2 {the committed deck names its writer and holds each placeholder where it belongs} -body {
    set instances [sizing::cases contention $and2 {A B} x1 0.3 dom_and2_x1]
    set text [dict get [sizing::deck title $instances {/a/dom_and2_x1.spice /a/dom_and2_x2.spice} $corners template $limits] text]
    list [string match {\* Written by doc/sizing/cases.tcl *} [lindex [split $text \n] 1]] \
        [regexp -all PDK_ROOT $text] [regexp -all EXTRACTED $text] [regexp -all CORNER $text]
} -result {1 1 2 2}

test deck-1.3 {a contention delay may fail and a droop may not} -body {
    set instances [concat [sizing::cases contention $and2 {A B} x1 0.3 c] [sizing::cases glitch $and2 {A B} x1 0.3 c]]
    set deck [sizing::deck title $instances {} [lrange $corners 0 0] run $limits /models.lib]
    list [dict get $deck optional] [llength [dict get $deck measures]]
} -result {delay_contention_x1_r0p3_11 5}

# WORST CASE
test worst-1.1 {the greater droop is the worst, given first} -body {
    sizing::worst {{01 8.65} {00 3.04} {10 0.06}}
} -result {01 8.65}

test worst-1.2 {the greater droop is the worst, given last} -body {
    sizing::worst {{10 0.06} {00 3.04} {01 8.65}}
} -result {01 8.65}

test worst-1.3 {the greater delay is the worst in both orders} -body {
    list [sizing::worst {{011 0.64} {100 0.91}}] [sizing::worst {{100 0.91} {011 0.64}}]
} -result {{100 0.91} {100 0.91}}

test worst-1.4 {no evaluation is worse than any delay} -body {
    list [sizing::worst {{110 0.92} {011 {no evaluation}} {101 1.7}}] \
        [sizing::worst {{011 {no evaluation}} {110 0.92} {101 1.7}}]
} -result {{011 {no evaluation}} {011 {no evaluation}}}

test worst-1.5 {no evaluation has no margin} -body {
    sizing::margin contention {no evaluation} {contention 1.0}
} -result none

test worst-1.6 {a failed delay with Y under its target is no evaluation} -body {
    sizing::contention_delay case failed 1.08 1.6
} -result {no evaluation}

test worst-1.7 {a failed delay with Y above its target fails} -body {
    sizing::contention_delay case failed 1.6 1.6
} -returnCodes error -result {contention case case: the delay measure failed, but Y reached 1.6 V}

test worst-1.8 {a delay past the evaluate phase is no evaluation} -body {
    sizing::contention_delay case 2.1e-9 1.6 1.6
} -result {no evaluation}

# LOGS
set expected {low_glitch_x1_r0p3_01 delay_contention_x1_r0p3_11 top_contention_x1_r0p3_11 low_sharing_x1_r0p3_late_01_10}
set optional {delay_contention_x1_r0p3_11}

test parse-1.1 {a good log gives every measure} -body {
    sizing::parse [case sizing_good.out] $expected $optional
} -result {low_glitch_x1_r0p3_01 1.573161e+00 delay_contention_x1_r0p3_11 7.383375e-10 top_contention_x1_r0p3_11 1.600000e+00 low_sharing_x1_r0p3_late_01_10 1.509068e+00}

test parse-1.2 {a missing measure fails and names it} -body {
    sizing::parse [case sizing_missing.out] $expected $optional
} -returnCodes error -match glob -result {*no value for top_contention_x1_r0p3_11 *}

test parse-1.3 {a garbled number fails} -body {
    sizing::parse [case sizing_garbled.out] $expected $optional
} -returnCodes error -match glob -result {*low_glitch_x1_r0p3_01 is not a finite number: '1.57316le+00'}

test parse-1.4 {an error line fails} -body {
    sizing::parse [case sizing_error.out] $expected $optional
} -returnCodes error -match glob -result {*ngspice reports: Error: no such vector xglitch_x1_r0p3_01.dynamic}

test parse-1.5 {a contention delay that fails is kept as failed} -body {
    dict get [sizing::parse [case sizing_no_evaluation.out] $expected $optional] delay_contention_x1_r0p3_11
} -result failed

test parse-1.6 {a failed contention delay is recorded as no evaluation} -body {
    set values [sizing::parse [case sizing_no_evaluation.out] $expected $optional]
    set deck [dict create corner ss_100C_1v60 cases [list \
        [dict create row contention name contention_x1_r0p3_11 vector 11] \
        [dict create row glitch name glitch_x1_r0p3_01 vector 01]]]
    lmap figure [sizing::figures $deck $values 1.6] {sizing::show [dict get $figure row] [dict get $figure value]}
} -result {{no evaluation} 1.68}

test parse-1.7 {a failed measure that may not fail is an error} -body {
    sizing::parse [case sizing_no_evaluation.out] $expected {}
} -returnCodes error -match glob -result {*ngspice reports: Error: measure  delay_contention_x1_r0p3_11 *}

set edited [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sizing-[pid].out]

# The good log with one edit, in scratch
proc edited {from to} {
    set in [open [case sizing_good.out]]
    set text [read $in]
    close $in
    set out [open $::edited w]
    puts -nonewline $out [string map [list $from $to] $text]
    close $out
    return $::edited
}

test parse-1.8 {a number out of range fails} -body {
    sizing::parse [edited 1.509068e+00 1.5e999] $expected $optional
} -cleanup {
    file delete $edited
} -returnCodes error -match glob -result {*low_sharing_x1_r0p3_late_01_10 is not a finite number: '1.5e999'}

test parse-1.9 {a log with no end of deck fails} -body {
    sizing::parse [edited "deck done\n" ""] $expected $optional
} -cleanup {
    file delete $edited
} -returnCodes error -match glob -result {*stopped before the end of the deck}

# OPTIONS
test options-1.1 {-chosen library is taken as each cell's own ratio} -body {
    dict get [sizing::options {-function maj3 -chosen library}] chosen
} -result library

test options-1.2 {a keeper ratio that is not a number is refused} -body {
    sizing::options {-function maj3 -chosen libary}
} -returnCodes error -result {keeper ratio 'libary' is not a positive number}

cleanupTests
