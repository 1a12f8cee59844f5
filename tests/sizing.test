package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc sizing cases.tcl]
set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

# A single-output definition in the form of the function table's
proc single {function inputs} {
    return [dict create inputs $inputs outputs [list Y $function] nodes {Y dynamic} rails {} legal ""]
}

proc labels {definition states} {
    return [lsort [lmap state $states {sizing::label $definition $state}]]
}

proc sorted {vectors} {
    return [lsort [lmap vector $vectors {lsort $vector}]]
}

proc count_by {cases key} {
    set counts [dict create]
    foreach case $cases {
        dict incr counts [dict get $case $key]
    }
    return [lsort -stride 2 [dict get $counts]]
}

set and2 [single {CLK & A & B} {A B}]
set ao21 [single {CLK & ((A1 & A2) | B1)} {A1 A2 B1}]
set maj3 [single {CLK & ((A & B) | (B & C) | (A & C))} {A B C}]
set xor3 [cells::definition xor3]

# VECTORS
test vectors-1.1 {and2 glitches on every state but A and B high} -body {
    labels $and2 [sizing::glitch_vectors $and2 Y]
} -result {00 01 10}

test vectors-1.2 {and2 contends with A and B high} -body {
    sizing::contention_vectors $and2 Y
} -result {{A B}}

test vectors-1.3 {the and2 entry of the function table gives the same vectors} -body {
    set entry [cells::definition and2]
    list [labels $entry [sizing::glitch_vectors $entry Y]] [sizing::contention_vectors $entry Y]
} -result {{00 01 10} {{A B}}}

test vectors-1.4 {ao21 glitches on every state that leaves Y low} -body {
    labels $ao21 [sizing::glitch_vectors $ao21 Y]
} -result {000 010 100}

test vectors-1.5 {ao21 contends through each of its two paths alone} -body {
    sorted [sizing::contention_vectors $ao21 Y]
} -result {{A1 A2} B1}

test vectors-1.6 {maj3 glitches with at most one input high} -body {
    labels $maj3 [sizing::glitch_vectors $maj3 Y]
} -result {000 001 010 100}

test vectors-1.7 {maj3 contends with each pair, never with all three} -body {
    sorted [sizing::contention_vectors $maj3 Y]
} -result {{A B} {A C} {B C}}

test vectors-1.8 {sharing pairs every state with every state that leaves Y low} -body {
    list [llength [sizing::sharing_pairs $and2 Y]] [llength [sizing::sharing_pairs $ao21 Y]] \
        [llength [sizing::sharing_pairs $maj3 Y]]
} -result {12 24 32}

test vectors-1.9 {a function that is true with its inputs low fails} -body {
    sizing::glitch_vectors [single {CLK & (A | !B)} {A B}] Y
} -returnCodes error -result {function 'CLK & (A | !B)' is true with every input low}

# DUAL-RAIL VECTORS
test rails-1.1 {xor3 has 27 legal states, each labelled once, one character a rail pair} -body {
    set labels [labels $xor3 [sizing::states $xor3]]
    list [llength $labels] [llength [lsort -unique $labels]] [sizing::columns $xor3] [lindex $labels 0] [lindex $labels end]
} -result {27 27 {A B C} 000 xxx}

test rails-1.2 {a state with both rails of an input high is never used} -body {
    set found 0
    foreach state [sizing::states $xor3] {
        foreach pair {{A A_N} {B B_N} {C C_N}} {
            if {[dict get $state [lindex $pair 0]] && [dict get $state [lindex $pair 1]]} {
                incr found
            }
        }
    }
    set found
} -result 0

test rails-1.3 {each xor3 output glitches on 23 vectors, all legal and all leaving it low} -body {
    lmap output {Y Y_N} {
        set vectors [sizing::glitch_vectors $xor3 $output]
        list [llength $vectors] \
            [llength [lmap state $vectors {expr {[cells::legal $xor3 $state] ? [continue] : $state}}]] \
            [llength [lmap state $vectors {expr {[sizing::output $xor3 $output $state] ? $state : [continue]}}]]
    }
} -result {{23 0 0} {23 0 0}}

test rails-1.4 {Y contends on the four odd vectors with one rail of each input high} -body {
    sorted [sizing::contention_vectors $xor3 Y]
} -result {{A B C} {A B_N C_N} {A_N B C_N} {A_N B_N C}}

test rails-1.5 {Y_N contends on the four even vectors} -body {
    sorted [sizing::contention_vectors $xor3 Y_N]
} -result {{A B C_N} {A B_N C} {A_N B C} {A_N B_N C_N}}

test rails-1.6 {each xor3 output has 621 sharing pairs of legal states, its second state leaving it low} -body {
    lmap output {Y Y_N} {
        set pairs [sizing::sharing_pairs $xor3 $output]
        set illegal 0
        set true 0
        foreach pair $pairs {
            lassign $pair first second
            if {![cells::legal $xor3 $first] || ![cells::legal $xor3 $second]} {
                incr illegal
            }
            incr true [sizing::output $xor3 $output $second]
        }
        list [llength $pairs] [llength [lsort -unique $pairs]] $illegal $true
    }
} -result {{621 621 0 0} {621 621 0 0}}

test rails-1.7 {a glitch instance judges every output its state leaves low} -body {
    set instances [sizing::cases glitch $xor3 x1 0.3 dom_xor3_dr_x1]
    list [llength $instances] [count_by $instances judged]
} -result {27 {Y 4 {Y Y_N} 19 Y_N 4}}

test rails-1.8 {contention has one instance for each output and minimal vector} -body {
    set instances [sizing::cases contention $xor3 x1 0.3 dom_xor3_dr_x1]
    list [llength $instances] [count_by $instances judged] [lsort [lmap case $instances {dict get $case vector}]]
} -result {8 {Y 4 Y_N 4} {000 001 010 011 100 101 110 111}}

test rails-1.9 {sharing runs 729 pairs in each of the three kinds, 621 judged on each output} -body {
    set instances [sizing::cases sharing $xor3 x1 0.3 dom_xor3_dr_x1]
    set judged [dict create Y 0 Y_N 0]
    foreach case $instances {
        foreach output [dict get $case judged] {
            dict incr judged $output
        }
    }
    list [llength $instances] [llength [lsort -unique [lmap case $instances {dict get $case name}]]] $judged
} -result {2187 2187 {Y 1863 Y_N 1863}}

test rails-1.10 {a glitch holds the high rails and pulses the low ones, complements included} -body {
    set instances [sizing::cases glitch $xor3 x1 0.3 dom_xor3_dr_x1]
    set case [lsearch -inline -exact -index 0 [lmap case $instances {list [dict get $case vector] $case}] 1x0]
    dict get [lindex $case 1] nets
} -result {vpwr pulse pulse pulse pulse vpwr}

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
set netlist [sizing::read_netlist [case sizing_cell.spice] dom_and2_x1 $and2]

test copy-1.1 {the keeper is found by its gate and drain} -body {
    sizing::keeper_size $netlist sizing_cell.spice {Y dynamic}
} -result {0.42 0.25}

test copy-1.2 {a copy changes the name and the keeper W/L only} -body {
    set copy [sizing::copy $netlist dom_and2_x1 dom_and2_x1_r0p5 0.42 0.15 {Y dynamic}]
    set before [split [string trim $netlist] \n]
    set after [split [string trim $copy] \n]
    lmap old $before new $after {expr {$old eq $new ? [continue] : $new}}
} -result {{.subckt dom_and2_x1_r0p5 A B CLK Y VPWR VGND VNB} {X4 VPWR Y dynamic VPWR sky130_fd_pr__pfet_01v8 ad=0.11 pd=1.4 as=0.06 ps=0.7 w=0.42 l=0.15} {.ends dom_and2_x1_r0p5}}

test copy-1.3 {an evaluate length changes A and B but not the foot} -body {
    set copy [sizing::copy $netlist dom_and2_x1 dom_and2_x1_r0p3 0.42 0.25 {Y dynamic} 0.18]
    lmap line [split $copy \n] {expr {[string match {* l=0.18} $line] ? [lindex $line 0] : [continue]}}
} -result {X1 X2}

test copy-1.4 {a netlist with two keepers on one node fails} -body {
    sizing::keeper_size [string map {X5 {X7 VPWR Y dynamic VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
X5}} $netlist] two_keepers.spice {Y dynamic}
} -returnCodes error -result {two_keepers.spice: 2 keepers (pfet_01v8 from VPWR to a dynamic node, gated by its output), expected 1}

test copy-1.5 {a netlist whose ports are out of order fails} -body {
    sizing::read_netlist [case sizing_cell.spice] dom_and2_x1 [single {CLK & A & B} {B A}]
} -returnCodes error -match glob -result {*ports are 'A B CLK Y VPWR VGND VNB', expected 'B A CLK Y VPWR VGND VNB'}

test copy-1.6 {the keeper at the library ratio is the drawn one} -body {
    list [sizing::planned_keeper dom_and2_x1 {function and2 drive x1 keeper_ratio 0.3} 0.3 ""] \
        [sizing::planned_keeper dom_and2_x4 {function and2 drive x4 keeper_ratio 0.3} 0.3 ""]
} -result {{0.42 0.25} {0.505 0.15}}

# A stand-in in the form of a schematic netlist of dom_xor3_dr_x1, with
# xschem's upper-case W and L
set xor3_text {.subckt dom_xor3_dr_x1 A A_N B B_N C C_N CLK Y Y_N VPWR VGND VNB
XMPRE dynamic CLK VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMKEEP dynamic Y VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 nf=1 m=1
XMPOUT Y dynamic VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 m=1
XMNOUT Y dynamic VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPRE_Y_N dynamic_n CLK VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMKEEP_Y_N dynamic_n Y_N VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.3 W=0.42 nf=1 m=1
XMPOUT_Y_N Y_N dynamic_n VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 m=1
XMNOUT_Y_N Y_N dynamic_n VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMFOOT foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 m=2
XMA n_a A foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.18 W=0.84 nf=1 m=1
XMA_N n_an A_N foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.18 W=0.84 nf=1 m=1
XMB odd B n_an VNB sky130_fd_pr__nfet_01v8_lvt L=0.18 W=0.84 nf=1 m=1
XMB_2 even B n_a VNB sky130_fd_pr__nfet_01v8_lvt L=0.18 W=0.84 nf=1 m=1
XMB_N odd B_N n_a VNB sky130_fd_pr__nfet_01v8_lvt L=0.18 W=0.84 nf=1 m=1
XMB_N_2 even B_N n_an VNB sky130_fd_pr__nfet_01v8_lvt L=0.18 W=0.84 nf=1 m=1
XMC_N dynamic C_N odd VNB sky130_fd_pr__nfet_01v8_lvt L=0.18 W=0.84 nf=1 m=1
XMC dynamic C even VNB sky130_fd_pr__nfet_01v8_lvt L=0.18 W=0.84 nf=1 m=1
XMC_2 dynamic_n C odd VNB sky130_fd_pr__nfet_01v8_lvt L=0.18 W=0.84 nf=1 m=1
XMC_N_2 dynamic_n C_N even VNB sky130_fd_pr__nfet_01v8_lvt L=0.18 W=0.84 nf=1 m=1
.ends
}
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sizing-[pid]]
file mkdir $scratch
set xor3_path [file join $scratch dom_xor3_dr_x1.spice]
sizing::write $xor3_path $xor3_text
set xor3_nodes [dict get $xor3 nodes]

proc changed {before after} {
    set old [split [string trim $before] \n]
    return [lmap line [split [string trim $after] \n] {expr {$line in $old ? [continue] : $line}}]
}

proc removed {before after} {
    set new [split [string trim $after] \n]
    return [lmap line [split [string trim $before] \n] {expr {$line in $new ? [continue] : [lindex $line 0]}}]
}

test copy-2.1 {a dual-rail netlist is read with both outputs and both dynamic nodes} -body {
    set text [sizing::read_netlist $xor3_path dom_xor3_dr_x1 $xor3]
    sizing::keeper_size $text $xor3_path $xor3_nodes
} -result {0.42 0.3}

test copy-2.2 {a dual-rail netlist without its second dynamic node fails} -body {
    sizing::write [file join $scratch renamed.spice] [string map {dynamic_n dyn_n} $xor3_text]
    sizing::read_netlist [file join $scratch renamed.spice] dom_xor3_dr_x1 $xor3
} -returnCodes error -match glob -result {*: no net named dynamic_n}

test copy-2.3 {a copy resizes the keeper of each dynamic node} -body {
    changed $xor3_text [sizing::copy $xor3_text dom_xor3_dr_x1 dom_xor3_dr_x1_r0p5 0.42 0.18 $xor3_nodes]
} -result {{.subckt dom_xor3_dr_x1_r0p5 A A_N B B_N C C_N CLK Y Y_N VPWR VGND VNB} {XMKEEP dynamic Y VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 m=1} {XMKEEP_Y_N dynamic_n Y_N VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.18 W=0.42 nf=1 m=1} {.ends dom_xor3_dr_x1_r0p5}}

test copy-2.4 {keepers of two sizes fail} -body {
    sizing::keeper_size [string map {{Y_N VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.3} {Y_N VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.25}} $xor3_text] \
        uneven.spice $xor3_nodes
} -returnCodes error -result {uneven.spice: keepers differ in size: 0.42 0.3, 0.42 0.25}

test copy-2.5 {a keeper missing from the second node fails} -body {
    sizing::keeper_size [string map {{XMKEEP_Y_N dynamic_n Y_N} {XMKEEP_Y_N dynamic_n Y}} $xor3_text] one.spice $xor3_nodes
} -returnCodes error -result {one.spice: 1 keepers (pfet_01v8 from VPWR to a dynamic node, gated by its output), expected 2}

# SECONDARY PRECHARGE
test precharge-1.1 {a precharge pfet is added on each named node, at the precharge pfet's size} -body {
    changed $xor3_text [sizing::precharge $xor3_text $xor3_path {odd even} {dynamic dynamic_n}]
} -result {{XPRE_odd odd CLK VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1} {XPRE_even even CLK VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1}}

test precharge-1.2 {the added pfets go inside the subcircuit} -body {
    set lines [split [string trim [sizing::precharge $xor3_text $xor3_path {odd} {dynamic dynamic_n}]] \n]
    list [lindex $lines end-1 0] [lindex $lines end]
} -result {XPRE_odd .ends}

test precharge-1.3 {an empty list removes every secondary precharge pfet and keeps the primary ones} -body {
    set with [sizing::precharge $xor3_text $xor3_path {odd even} {dynamic dynamic_n}]
    removed $with [sizing::precharge $with $xor3_path {} {dynamic dynamic_n}]
} -result {XPRE_odd XPRE_even}

test precharge-1.4 {a pfet already on a named node is kept, not doubled, and others go} -body {
    set with [sizing::precharge $xor3_text $xor3_path {odd even} {dynamic dynamic_n}]
    set edited [sizing::precharge $with $xor3_path {even} {dynamic dynamic_n}]
    list [removed $with $edited] [changed $with $edited]
} -result {XPRE_odd {}}

test precharge-1.5 {a node that is not internal to the evaluate network fails} -body {
    sizing::precharge $xor3_text $xor3_path {odd dynamic_n} {dynamic dynamic_n}
} -returnCodes error -match glob -result {*dynamic_n is not an internal node of the evaluate network (even, foot, n_a, n_an, odd)}

test precharge-1.6 {a Magic netlist keeps its junction areas on the added pfet} -body {
    changed $netlist [sizing::precharge $netlist sizing_cell.spice {stack} {dynamic}]
} -result {{XPRE_stack stack CLK VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.06 pd=0.7 as=0.2 ps=1.5 w=0.42 l=0.15}}

test precharge-1.7 {a copy's name tells its precharge edit} -body {
    list [sizing::precharge_tag {odd even}] [sizing::precharge_tag {}]
} -result {pre_odd_even pre_none}

# DECKS
set corners [corners::read [file join $root signoff domino.limits.toml]]
set limits [sizing::limits [file join $root signoff domino.limits.toml]]

test deck-1.1 {a run deck loads its corner's section, temperature and supply} -body {
    set instances [sizing::cases glitch $and2 x1 0.3 dom_and2_x1_r0p3]
    set text [dict get [sizing::deck title $instances {/cells/dom_and2_x1_r0p3.spice} [lrange $corners 2 2] run $limits /models.lib] text]
    lrange [split $text \n] 0 6
} -result {title {} {.lib /models.lib sf} {.temp 125} {.include /cells/dom_and2_x1_r0p3.spice} {} {.param vdd = 1.95}}

test deck-1.2 {the committed deck names its writer and holds each placeholder where it belongs} -body {
    set instances [sizing::cases contention $and2 x1 0.3 dom_and2_x1]
    set text [dict get [sizing::deck title $instances {/a/dom_and2_x1.spice /a/dom_and2_x2.spice} $corners template $limits] text]
    list [string match {\* Written by doc/sizing/cases.tcl *} [lindex [split $text \n] 1]] \
        [regexp -all PDK_ROOT $text] [regexp -all EXTRACTED $text] [regexp -all CORNER $text]
} -result {1 1 2 2}

test deck-1.3 {a contention delay may fail and a droop may not} -body {
    set instances [concat [sizing::cases contention $and2 x1 0.3 c] [sizing::cases glitch $and2 x1 0.3 c]]
    set deck [sizing::deck title $instances {} [lrange $corners 0 0] run $limits /models.lib]
    list [dict get $deck optional] [llength [dict get $deck measures]]
} -result {delay_contention_x1_r0p3_11 5}

test deck-1.4 {a single-output instance keeps its names} -body {
    set instances [sizing::cases glitch $and2 x1 0.3 c]
    set lines [split [dict get [sizing::deck title $instances {} [lrange $corners 0 0] run $limits /models.lib] text] \n]
    lsearch -all -inline -glob $lines *glitch_x1_r0p3_01*
} -result {{Xglitch_x1_r0p3_01 pulse vpwr clk y_glitch_x1_r0p3_01 vpwr 0 0 c} {Cglitch_x1_r0p3_01 y_glitch_x1_r0p3_01 0 2f} {save v(xglitch_x1_r0p3_01.dynamic)} {meas tran low_glitch_x1_r0p3_01 min v(xglitch_x1_r0p3_01.dynamic) from=2n to=4n}}

test deck-1.5 {a dual-rail instance has both outputs loaded and a measure on each judged dynamic node} -body {
    set instances [sizing::cases sharing $xor3 x2 0.3 c]
    set case [lsearch -inline -exact -index 0 [lmap case $instances {list [dict get $case name] $case}] sharing_x2_r0p3_late_111_xx0]
    set lines [split [dict get [sizing::deck title [list [lindex $case 1]] {} [lrange $corners 0 0] run $limits /models.lib] text] \n]
    lsearch -all -inline -glob $lines *sharing_x2_r0p3_late_111_xx0*
} -result {{Xsharing_x2_r0p3_late_111_xx0 share_late_10 0 share_late_10 0 share_late_10 share_late_01 clk y_sharing_x2_r0p3_late_111_xx0 y_n_sharing_x2_r0p3_late_111_xx0 vpwr 0 0 c} {Cy_sharing_x2_r0p3_late_111_xx0 y_sharing_x2_r0p3_late_111_xx0 0 4f} {Cy_n_sharing_x2_r0p3_late_111_xx0 y_n_sharing_x2_r0p3_late_111_xx0 0 4f} {save v(xsharing_x2_r0p3_late_111_xx0.dynamic) v(xsharing_x2_r0p3_late_111_xx0.dynamic_n)} {meas tran low_sharing_x2_r0p3_late_111_xx0_y min v(xsharing_x2_r0p3_late_111_xx0.dynamic) from=6n to=8n} {meas tran low_sharing_x2_r0p3_late_111_xx0_y_n min v(xsharing_x2_r0p3_late_111_xx0.dynamic_n) from=6n to=8n}}

test deck-1.6 {a contention instance measures only the output that its vector makes true} -body {
    set instances [sizing::cases contention $xor3 x1 0.3 c]
    set deck [sizing::deck title $instances {} [lrange $corners 1 1] run $limits /models.lib]
    list [llength [dict get $deck measures]] [lsort [dict get $deck optional]]
} -result {16 {delay_contention_x1_r0p3_000_y_n delay_contention_x1_r0p3_001_y delay_contention_x1_r0p3_010_y delay_contention_x1_r0p3_011_y_n delay_contention_x1_r0p3_100_y delay_contention_x1_r0p3_101_y_n delay_contention_x1_r0p3_110_y_n delay_contention_x1_r0p3_111_y}}

test deck-1.7 {the largest step is the checked one unless a screen asks for another} -body {
    set instances [sizing::cases glitch $and2 x1 0.3 c]
    list [lsearch -inline -glob [split [dict get [sizing::deck t $instances {} [lrange $corners 0 0] run $limits /m] text] \n] tran*] \
        [lsearch -inline -glob [split [dict get [sizing::deck t $instances {} [lrange $corners 0 0] run $limits /m 10] text] \n] tran*]
} -result {{tran 1p 4.2n 0 2p} {tran 1p 4.2n 0 10p}}

test deck-1.8 {contention raises its instances' VGND to the locked active bound of 0.3 V} -body {
    set instances [sizing::cases contention $and2 x1 0.3 c]
    set lines [split [dict get [sizing::deck title $instances {} [lrange $corners 1 1] run $limits /models.lib] text] \n]
    list [dict get $limits vgnd] [lsearch -inline -glob $lines VGNDHIGH*] [lsearch -inline -glob $lines Xcontention*]
} -result {0.3 {VGNDHIGH vgndhigh 0 0.3} {Xcontention_x1_r0p3_11 vpwr vpwr clk y_contention_x1_r0p3_11 vpwr vgndhigh 0 c}}

test options-1.1 {sharing may be limited to named kinds} -body {
    dict get [sizing::options {-function xor3 -chosen library -kinds late}] kinds
} -result late

test options-1.2 {an unknown sharing kind fails} -body {
    sizing::options {-function xor3 -chosen library -kinds late early}
} -returnCodes error -result {unknown sharing kind 'early' (kinds are rise, late, set)}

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

test worst-1.6 {a failed delay with the output under its target is no evaluation} -body {
    sizing::contention_delay case failed 1.08 1.6
} -result {no evaluation}

test worst-1.7 {a failed delay with the output above its target fails} -body {
    sizing::contention_delay case failed 1.6 1.6
} -returnCodes error -result {contention case case: the delay measure failed, but the output reached 1.6 V}

test worst-1.8 {a delay past the evaluate phase is no evaluation} -body {
    sizing::contention_delay case 2.1e-9 1.6 1.6
} -result {no evaluation}

proc figure {row corner output vector value} {
    return [dict create row $row drive x1 ratio 0.3 corner $corner output $output vector $vector value $value]
}

proc both_orders {figures keys} {
    return [list [sizing::worst_of $figures $keys] [sizing::worst_of [lreverse $figures] $keys]]
}

test worst-2.1 {the worse kind of one sharing pair is taken in both orders} -body {
    both_orders [list [figure sharing ss Y {111 to xx0 rise} 4.10] [figure sharing ss Y {111 to xx0 late} 6.35]] {drive ratio row corner}
} -result {{{x1 0.3 sharing ss} {{111 to xx0 late} 6.35 Y ss}} {{x1 0.3 sharing ss} {{111 to xx0 late} 6.35 Y ss}}}

test worst-2.2 {the worse output is taken in both orders} -body {
    both_orders [list [figure glitch sf Y 1x0 7.20] [figure glitch sf Y_N 1x0 8.05]] {drive ratio row corner}
} -result {{{x1 0.3 glitch sf} {1x0 8.05 Y_N sf}} {{x1 0.3 glitch sf} {1x0 8.05 Y_N sf}}}

test worst-2.3 {the worse corner is taken in both orders} -body {
    both_orders [list [figure contention ss Y 100 0.912] [figure contention tt Y 100 0.530]] {drive ratio row}
} -result {{{x1 0.3 contention} {100 0.912 Y ss}} {{x1 0.3 contention} {100 0.912 Y ss}}}

test worst-2.4 {the worse vector is taken in both orders, and each output keeps its own worst} -body {
    set figures [list [figure sharing ss Y {000 to 001 set} 2.5] [figure sharing ss Y_N {000 to 001 set} 1.5] \
        [figure sharing ss Y {110 to 00x late} 3.5] [figure sharing ss Y_N {110 to 00x late} 0.5]]
    both_orders $figures {drive ratio row output}
} -result {{{x1 0.3 sharing Y} {{110 to 00x late} 3.5 Y ss} {x1 0.3 sharing Y_N} {{000 to 001 set} 1.5 Y_N ss}} {{x1 0.3 sharing Y_N} {{000 to 001 set} 1.5 Y_N ss} {x1 0.3 sharing Y} {{110 to 00x late} 3.5 Y ss}}}

test worst-2.5 {the report names the worst output, vector and corner of a dual-rail cell} -body {
    set figures [list [figure sharing ss_100C_1v60 Y {111 to xx0 late} 6.35] [figure sharing ss_100C_1v60 Y_N {111 to xx0 late} 7.10] \
        [figure sharing tt_025C_1v80 Y_N {111 to xx0 late} 5.0]]
    set text [sizing::report $figures $limits {A B C} {x1 {0.3 {0.42 0.3}}} {tt_025C_1v80 ss_100C_1v60} x1 {Y Y_N}]
    lsearch -all -inline -glob [split $text \n] {*7.10*}
} -result {{| x1 | ss_100C_1v60 | 0.3 | 0.42/0.3 | 7.10 | Y_N | 111 to xx0 late | 2.90 |} {| x1 | 0.3 | sharing | Y_N | 7.10 | ss_100C_1v60 | 111 to xx0 late |} {- x1 at keeper ratio 0.3 (0.42/0.3) passes: sharing 7.10 % Y_N at ss_100C_1v60 (margin 2.90).}}

test worst-2.6 {a sharing screen reruns each case near the worst of its output} -body {
    set figures {}
    foreach {name output value} {a Y 6.0 b Y 5.6 c Y 5.4 d Y_N 2.0 e Y_N 1.6 a Y_N 1.4} {
        lappend figures [dict merge [figure sharing ss $output v $value] [dict create name $name]]
    }
    lappend figures [dict merge [figure glitch ss Y v 9.0] [dict create name g]]
    sizing::rechecks $figures
} -result {{ss a} {ss b} {ss d} {ss e}}

test worst-2.7 {a vector that does not evaluate at 0.3 V is a failing figure in the summary} -body {
    set figures [list [figure contention ss_100C_1v60 Y 11 {no evaluation}] [figure glitch sf_125C_1v95 Y 01 6.2]]
    set text [sizing::report $figures $limits {A B} {x1 {0.3 {0.42 0.25}}} {ss_100C_1v60 sf_125C_1v95} x1 Y]
    lsearch -all -inline -glob [split $text \n] {- x1*}
} -result {{- x1 at keeper ratio 0.3 (0.42/0.25) fails: glitch 6.20 % at sf_125C_1v95 (margin 3.80), contention no evaluation at ss_100C_1v60 (margin none).}}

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

test parse-1.10 {a failed contention delay reported in the message file is kept as failed} -body {
    dict get [sizing::parse [case sizing_no_evaluation_split.out] $expected $optional \
        [case sizing_no_evaluation_split.err]] delay_contention_x1_r0p3_11
} -result failed

test parse-1.11 {an error line in the message file fails} -body {
    sizing::parse [case sizing_good.out] $expected $optional [case ngspice_error.err]
} -returnCodes error -match glob -result {*ngspice reports: Error: singular matrix*}

test parse-1.12 {a message file that is missing fails} -body {
    sizing::parse [case sizing_good.out] $expected $optional [case no_such.err]
} -returnCodes error -match glob -result {no ngspice message file *no_such.err}

test parse-1.6 {a failed contention delay is recorded as no evaluation} -body {
    set values [sizing::parse [case sizing_no_evaluation.out] $expected $optional]
    set deck [dict create corner ss_100C_1v60 cases [list \
        [dict create row contention name contention_x1_r0p3_11 vector 11 outputs Y judged Y] \
        [dict create row glitch name glitch_x1_r0p3_01 vector 01 outputs Y judged Y]]]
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

# A dual-rail log: both nodes of one sharing instance, one contention delay
set rail_expected {low_sharing_x1_r0p3_late_111_xx0_y low_sharing_x1_r0p3_late_111_xx0_y_n delay_contention_x1_r0p3_001_y top_contention_x1_r0p3_001_y}
set rail_optional {delay_contention_x1_r0p3_001_y}
set rail_log {
No. of Data Rows : 4187
low_sharing_x1_r0p3_late_111_xx0_y  =  1.521470e+00 at=  7.061000e-09
low_sharing_x1_r0p3_late_111_xx0_y_n=  1.498830e+00 at=  7.064000e-09
delay_contention_x1_r0p3_001_y=  8.112000e-10 targ=  2.836200e-09 trig=  2.025000e-09
top_contention_x1_r0p3_001_y=  1.600000e+00 at=  4.000000e-09
deck done
}

proc rail_log {text} {
    set path [file join $::scratch rail.log]
    sizing::write $path $text
    return $path
}

test parse-2.1 {a dual-rail log gives a figure for each judged output} -body {
    set deck [dict create corner ss_100C_1v60 cases [list \
        [dict create row sharing name sharing_x1_r0p3_late_111_xx0 vector {111 to xx0 late} outputs {Y Y_N} judged {Y Y_N}] \
        [dict create row contention name contention_x1_r0p3_001 vector 001 outputs {Y Y_N} judged Y]]]
    set values [sizing::parse [rail_log $rail_log] $rail_expected $rail_optional]
    lmap figure [sizing::figures $deck $values 1.6] {list [dict get $figure output] [sizing::show [dict get $figure row] [dict get $figure value]]}
} -result {{Y 4.91} {Y_N 6.32} {Y 0.811}}

test parse-2.2 {a missing measure of the second output fails} -body {
    set text [regsub -line {^low_sharing_x1_r0p3_late_111_xx0_y_n=.*$} $rail_log ""]
    sizing::parse [rail_log $text] $rail_expected $rail_optional
} -returnCodes error -match glob -result {*no value for low_sharing_x1_r0p3_late_111_xx0_y_n *}

test parse-2.3 {a garbled measure of the second output fails} -body {
    sizing::parse [rail_log [string map {1.498830e+00 1.4988.30e+00} $rail_log]] $rail_expected $rail_optional
} -returnCodes error -match glob -result {*low_sharing_x1_r0p3_late_111_xx0_y_n is not a finite number: '1.4988.30e+00'}

test parse-2.4 {a measure line cut before its value fails} -body {
    sizing::parse [rail_log [string map {{_y_n=  1.498830e+00} {_y_n=}} $rail_log]] $rail_expected $rail_optional
} -returnCodes error -match glob -result {*low_sharing_x1_r0p3_late_111_xx0_y_n is not a finite number: 'at='}

test parse-2.5 {a measure given twice fails} -body {
    sizing::parse [rail_log [string map {"deck done" "low_sharing_x1_r0p3_late_111_xx0_y =  1.5e+00\ndeck done"} $rail_log]] \
        $rail_expected $rail_optional
} -returnCodes error -match glob -result {*low_sharing_x1_r0p3_late_111_xx0_y is given twice}

# OPTIONS
test options-1.1 {-chosen library is taken as each cell's own ratio} -body {
    dict get [sizing::options {-function maj3 -chosen library}] chosen
} -result library

test options-1.2 {a keeper ratio that is not a number is refused} -body {
    sizing::options {-function maj3 -chosen libary}
} -returnCodes error -result {keeper ratio 'libary' is not a positive number}

test options-1.3 {-precharge takes a list typed in a shell, and an empty one} -body {
    list [dict get [sizing::options {-function xor3 -chosen library -precharge {{odd} even}}] precharge] \
        [dict get [sizing::options {-function xor3 -chosen library -precharge {{}} -jobs 2}] precharge] \
        [dict get [sizing::options {-function xor3 -chosen library -precharge {} -jobs 2}] edit] \
        [dict get [sizing::options {-function xor3 -chosen library}] edit]
} -result {{odd even} {} 1 0}

test options-1.4 {the committed deck is never written from an edited netlist} -body {
    sizing::options {-function xor3 -chosen library -deck -precharge odd}
} -returnCodes error -result {-deck with -precharge: an edited netlist is not a drawn cell}

test options-1.5 {a step under the checked step is refused} -body {
    sizing::options {-function xor3 -chosen library -step 1}
} -returnCodes error -result {-step takes a time step in ps of at least 2}

test options-1.6 {an unknown row is refused} -body {
    sizing::options {-function xor3 -chosen library -rows {glitch hold}}
} -returnCodes error -result {unknown row 'hold' (rows are glitch, contention, sharing)}

file delete -force $scratch
cleanupTests
