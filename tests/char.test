package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

proc scratch {} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        char-[pid]-[clock microseconds]]
    file mkdir $folder
    return $folder
}

proc write_text {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# Definitions as cells::definition gives them
proc single {function inputs} {
    return [dict create inputs $inputs outputs [list Y $function] nodes {Y dynamic} rails {} legal ""]
}

set xor3 {
    inputs  {A A_N B B_N C C_N}
    outputs {
        Y   {CLK & ((A & B_N & C_N) | (A_N & B & C_N) | (A_N & B_N & C) | (A & B & C))}
        Y_N {CLK & ((A_N & B_N & C_N) | (A & B & C_N) | (A & B_N & C) | (A_N & B & C))}
    }
    nodes   {Y dynamic Y_N dynamic_n}
    rails   {{A A_N} {B B_N} {C C_N}}
    legal   {!(A & A_N) & !(B & B_N) & !(C & C_N)}
    precharge {odd even}
    graph {
        outputs {Y dynamic Y_N dynamic_n}
        devices {
            {A n_a foot} {A_N n_an foot}
            {B odd n_an} {B even n_a} {B_N odd n_a} {B_N even n_an}
            {C_N dynamic odd} {C dynamic even} {C dynamic_n odd} {C_N dynamic_n even}
        }
    }
}

set slowest [lindex $deck::slews end]

# A plan of two table points and two clock events, as deck::write returns it
set plan {
    vdd 1.8
    points {{index 0 slew 0.01 load 0.001} {index 1 slew 0.01 load 0.002}}
    events {0.01 {
        {kind clock_rise output Y at 1.0 until 2.0 state {A 1 B 1}}
        {kind clock_rise output Y at 3.0 until 4.0 state {A 1 B 1}}
    }}
    leakage {
        {name leak_0 outputs {Y leak_y_0} state {CLK 0 A 0 B 0} high {Y 0}}
        {name leak_1 outputs {Y leak_y_1} state {CLK 1 A 1 B 1} high {Y 1}}
    }
}
set names {leak_0 leak_y_0 leak_1 leak_y_1 q_e0_p0 d_e0_p0 s_e0_p0 q_e0_p1 d_e0_p1 s_e0_p1
    q_e1_p0 d_e1_p0 s_e1_p0 q_e1_p1 d_e1_p1 s_e1_p1}

# CORNERS
test corners-1.1 {the locked specification gives three corners} -body {
    lmap corner [corners::read [file join $root signoff domino.limits.toml]] {dict get $corner name}
} -result {tt_025C_1v80 ss_100C_1v60 sf_125C_1v95}

test corners-1.2 {a corner keeps its process, supply and temperature} -body {
    lindex [corners::read [file join $root signoff domino.limits.toml]] 2
} -result {name sf_125C_1v95 process sf vdd 1.95 temp 125}

test corners-1.3 {a corner with no supply fails} -body {
    corners::read [case corners_missing_vdd.toml]
} -returnCodes error -match glob -result {*corner at line 1 has no vdd}

test corners-1.4 {a corner line that does not parse fails} -body {
    corners::read [case corners_garbled.toml]
} -returnCodes error -match glob -result {*line 4 does not parse: vdd 1.8}

test corners-1.5 {a corner listed twice fails} -body {
    corners::read [case corners_twice.toml]
} -returnCodes error -match glob -result {*lists corner tt_025C_1v80 twice}

test corners-1.6 {a file with no corner fails} -body {
    corners::read [case corners_none.toml]
} -returnCodes error -match glob -result {*has no \[\[corner\]\]}

test corners-1.7 {a missing file fails} -body {
    corners::read [case no_such.toml]
} -returnCodes error -match glob -result {corners: no file *no_such.toml}

test corners-2.1 {only the corners that the configuration gives a lib are characterised} -body {
    list [corners::libraries [case config_libs.toml]] [corners::libraries [file join $root signoff domino.toml]]
} -result {{tt_025C_1v80 ss_100C_1v60} {tt_025C_1v80 ss_100C_1v60}}

test corners-2.2 {a configuration that gives no corner a lib fails} -body {
    corners::libraries [case config_no_libs.toml]
} -returnCodes error -match glob -result {corners: *config_no_libs.toml gives no corner a lib}

test corners-2.3 {a corner with no name fails} -body {
    corners::libraries [case config_unnamed.toml]
} -returnCodes error -match glob -result {corners: *config_unnamed.toml, corner at line 1 has no name}

test corners-2.5 {a configuration corner line that does not parse fails} -body {
    corners::libraries [case config_garbled.toml]
} -returnCodes error -match glob -result {*line 3 does not parse: lib \["lib/a.lib"\]}

test corners-2.4 {a missing configuration fails} -body {
    corners::libraries [case no_such.toml]
} -returnCodes error -match glob -result {corners: no file *no_such.toml}

# MODELS
test models-1.1 {a section keeps its parameters and FET models and drops the rest} -body {
    lmap line [char::model_lines tt [case models_sections.lib]] {
        regsub {^(\.include )\S*/(continuous/)} $line {\1\2}
    }
} -result {{.param MC_MM_SWITCH=0} {.param corner_factor=1} {.include continuous/parameters_fet_tt.spice} {.include continuous/parameters_res_nom.spice} {.include continuous/models_global.spice} {.include continuous/models_fet.spice}}

test models-1.2 {the included files are named from the library's own folder} -body {
    lindex [char::model_lines tt [case models_sections.lib]] end
} -result ".include [file join $cases continuous models_fet.spice]"

test models-1.3 {a missing section fails} -body {
    char::model_lines ff [case models_sections.lib]
} -returnCodes error -match glob -result {*models_sections.lib has no section ff}

test models-1.4 {a section with no FET models fails} -body {
    char::model_lines nofet [case models_sections.lib]
} -returnCodes error -match glob -result {*section nofet: no FET models}

test models-1.5 {a line that is neither a parameter nor an include fails} -body {
    char::model_lines odd [case models_sections.lib]
} -returnCodes error -match glob -result {*section odd: unexpected line '.option scale=1e-6'}

test models-1.6 {the kit's combined library gives the FET models at tt and ss} -body {
    lmap process {tt ss} {
        set lines [char::model_lines $process]
        list [llength [lsearch -all $lines "*models_fet.spice"]] [llength [lsearch -all $lines "*parameters_fet_$process.spice"]] \
            [llength [lsearch -all -regexp $lines {bjt|diodes|resistors|capacitors|corners/|rescap/}]]
    }
} -result {{1 1 0} {1 1 0}}

# ARCS
test arcs-1.1 {and2 has one clock arc, a data arc for each input and an idle block} -body {
    deck::blocks [single {CLK & A & B} {A B}]
} -result {{kind clock output Y state {A 1 B 1}} {kind data output Y input A state {B 1 A 0}} {kind data output Y input B state {A 1 B 0}} {kind idle state {A 0 B 0}}}

test arcs-1.2 {a function that is true with its inputs low fails} -body {
    deck::blocks [single {CLK | A} {A}]
} -returnCodes error -result {output Y: function 'CLK | A' is true with every input low}

test arcs-1.3 {a clock arc is taken for each minimal true vector and for every input high} -body {
    lmap block [deck::blocks [single {CLK & (A | B)} {A B}]] {
        expr {[dict get $block kind] eq "clock" ? [dict get $block state] : [continue]}
    }
} -result {{A 0 B 1} {A 1 B 0} {A 1 B 1}}

test arcs-1.4 {maj3 has three minimal clock arcs and the all-high one} -body {
    lmap block [deck::blocks [single {CLK & ((A & B) | (B & C) | (A & C))} {A B C}]] {
        expr {[dict get $block kind] eq "clock" ? [dict get $block state] : [continue]}
    }
} -result {{A 0 B 1 C 1} {A 1 B 0 C 1} {A 1 B 1 C 0} {A 1 B 1 C 1}}

test arcs-1.5 {a function that is false in every legal state fails} -body {
    deck::blocks [dict merge [single {CLK & A & A_N} {A A_N}] {rails {{A A_N}} legal {!(A & A_N)}}]
} -returnCodes error -result {output Y: function 'CLK & A & A_N' is true in no legal state}

test arcs-1.6 {the inputs with a data arc to each output} -body {
    list [deck::arcs [single {CLK & ((A1 & A2) | B1)} {A1 A2 B1}]] [deck::arcs $xor3]
} -result {{Y {A1 A2 B1}} {Y {A A_N B B_N C C_N} Y_N {A A_N B B_N C C_N}}}

# DUAL-RAIL ARCS
proc count_blocks {blocks kind output} {
    llength [lsearch -all -inline -regexp $blocks "^kind $kind output $output "]
}

test arcs-2.1 {xor3 has four clock and twelve data blocks for each output and one idle block} -body {
    set blocks [deck::blocks $xor3]
    list [count_blocks $blocks clock Y] [count_blocks $blocks data Y] \
        [count_blocks $blocks clock Y_N] [count_blocks $blocks data Y_N] \
        [llength [lsearch -all -inline -regexp $blocks {^kind idle }]] [llength $blocks]
} -result {4 12 4 12 1 33}

test arcs-2.2 {every xor3 block state is legal, and a data input's rise keeps it legal} -body {
    set bad {}
    foreach block [deck::blocks $xor3] {
        set states [list [dict get $block state]]
        if {[dict get $block kind] eq "data"} {
            lappend states [dict replace [dict get $block state] [dict get $block input] 1]
        }
        foreach state $states {
            if {![cells::legal $xor3 $state]} {
                lappend bad $block
            }
        }
    }
    set bad
} -result {}

test arcs-2.3 {each xor3 clock block has one rail of every pair high and makes its output alone true} -body {
    set bad {}
    foreach block [deck::blocks $xor3] {
        if {[dict get $block kind] ne "clock"} continue
        set values [dict merge [dict get $block state] {CLK 1}]
        foreach pair [dict get $xor3 rails] {
            if {[dict get $values [lindex $pair 0]] + [dict get $values [lindex $pair 1]] != 1} {
                lappend bad "$block: pair $pair"
            }
        }
        dict for {output function} [dict get $xor3 outputs] {
            if {[cells::evaluate $function $values] != ($output eq [dict get $block output])} {
                lappend bad "$block: $output"
            }
        }
    }
    set bad
} -result {}

test arcs-2.4 {in each xor3 data block the input alone turns its output true} -body {
    set bad {}
    set sides {}
    foreach block [deck::blocks $xor3] {
        if {[dict get $block kind] ne "data"} continue
        set output [dict get $block output]
        set input [dict get $block input]
        set function [dict get $xor3 outputs $output]
        set low [dict merge [dict get $block state] {CLK 1}]
        if {[cells::evaluate $function $low] || ![cells::evaluate $function [dict replace $low $input 1]]} {
            lappend bad $block
        }
        dict incr sides $output:$input
    }
    list $bad [lsort -unique [dict values $sides]] [dict size $sides]
} -result {{} 2 12}

test arcs-2.5 {the library's xor3 definition gives the same blocks} -body {
    set blocks [deck::blocks [cells::definition xor3]]
    list [count_blocks $blocks clock Y] [count_blocks $blocks data Y] \
        [count_blocks $blocks clock Y_N] [count_blocks $blocks data Y_N] [llength $blocks] \
        [dict get [cells::definition xor3] nodes]
} -result {4 12 4 12 33 {Y dynamic Y_N dynamic_n}}

# TIMELINE
test timeline-1.1 {every input rises and falls once in the closing precharge phase} -body {
    set timeline [deck::timeline [single {CLK & A & B} {A B}] $slowest]
    lmap event [dict get $timeline events] {
        expr {[string match pin_* [dict get $event kind]] ? "[dict get $event kind] [dict get $event input]" : [continue]}
    }
} -result {{pin_rise A} {pin_fall A} {pin_rise B} {pin_fall B}}

# Inputs that fall while CLK is high in a timeline
proc falls_in_evaluate {timeline inputs} {
    set clock [lrange [dict get $timeline edges CLK] 1 end]
    set bad {}
    foreach input $inputs {
        foreach edge [lrange [dict get $timeline edges $input] 1 end] {
            lassign $edge time value
            set high 0
            foreach clock_edge $clock {
                if {[lindex $clock_edge 0] <= $time} {
                    set high [lindex $clock_edge 1]
                }
            }
            if {$high && !$value} {
                lappend bad "$input falls at $time"
            }
        }
    }
    return $bad
}

test timeline-1.2 {inputs change only while CLK is low, or rise in evaluate} -body {
    falls_in_evaluate [deck::timeline [single {CLK & A & B} {A B}] $slowest] {A B}
} -result {}

test timeline-1.3 {single-rail inputs keep their own slots in pin order} -body {
    deck::changes [single {CLK & A & B & C} {A B C}] {A 1 B 0 C 1} {A 0 B 1 C 0}
} -result {{A 0 0} {B 1 1} {C 2 0}}

test timeline-2.1 {dual-rail falls take the first slots and rises follow} -body {
    deck::changes $xor3 {A 1 A_N 0 B 0 B_N 1 C 1 C_N 0} {A 0 A_N 1 B 1 B_N 0 C 1 C_N 0}
} -result {{A 0 0} {B_N 1 0} {A_N 2 1} {B 3 1}}

# Every input edge of a timeline in time order, applied one at a time from
# the starting levels. Returns the states that are not legal, and edges that
# start before the ramp of the one before has ended at the slowest slew.
proc replay {definition timeline} {
    set ramp [expr {[lindex $deck::slews end] / 0.6}]
    set levels [dict create]
    set edges {}
    foreach input [dict get $definition inputs] {
        set list [dict get $timeline edges $input]
        dict set levels $input [lindex $list 0]
        foreach edge [lrange $list 1 end] {
            lappend edges [list [lindex $edge 0] $input [lindex $edge 1]]
        }
    }
    set bad {}
    if {![cells::legal $definition $levels]} {
        lappend bad "start $levels"
    }
    set last -1e9
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge time input value
        if {$time < $last + $ramp} {
            lappend bad "$input at $time overlaps the edge at $last"
        }
        set last $time
        dict set levels $input $value
        if {![cells::legal $definition $levels]} {
            lappend bad "$input to $value at $time: $levels"
        }
    }
    return $bad
}

test timeline-2.2 {no xor3 input state has both rails of a pair high at any time} -body {
    replay $xor3 [deck::timeline $xor3 $slowest]
} -result {}

test timeline-2.3 {xor3 inputs change only while CLK is low, or rise in evaluate} -body {
    falls_in_evaluate [deck::timeline $xor3 $slowest] [dict get $xor3 inputs]
} -result {}

test timeline-2.4 {each xor3 clock and data event names its output} -body {
    set counts {}
    foreach event [dict get [deck::timeline $xor3 $slowest] events] {
        if {[dict exists $event output]} {
            dict incr counts "[dict get $event kind] [dict get $event output]"
        }
    }
    lsort -stride 2 $counts
} -result {{clock_fall Y} 4 {clock_fall Y_N} 4 {clock_rise Y} 4 {clock_rise Y_N} 4 {data_rise Y} 12 {data_rise Y_N} 12}

test timeline-2.5 {the true rails close before the complement rails} -body {
    set order {}
    foreach event [dict get [deck::timeline $xor3 $slowest] events] {
        if {[dict get $event kind] eq "pin_rise"} {
            lappend order [dict get $event input]
        }
    }
    set order
} -result {A B C A_N B_N C_N}

test discharge-1.1 {two quiet legal states join the A-level nodes to the foot, with no input on a precharged node} -body {
    set states [deck::discharges $xor3]
    set bad 0
    foreach state $states {
        set values [dict merge $state {CLK 1}]
        if {![cells::legal $xor3 $state] || [cells::evaluate [dict get $xor3 outputs Y] $values]
            || [cells::evaluate [dict get $xor3 outputs Y_N] $values]} {
            incr bad
        }
    }
    list [llength $states] $bad $states
} -result {2 0 {{A 0 A_N 1 B 0 B_N 0 C 0 C_N 0} {A 1 A_N 0 B 0 B_N 0 C 0 C_N 0}}}

test discharge-1.4 {without secondary precharge every tree node is discharged} -body {
    set plain [dict remove $xor3 precharge]
    set reached {}
    foreach state [deck::discharges $plain] {
        foreach device [dict get $plain graph devices] {
            lassign $device input upper lower
            if {[dict get $state $input]} {
                lappend reached $upper $lower
            }
        }
    }
    lsort -unique [lmap node $reached {expr {$node in {dynamic dynamic_n} ? [continue] : $node}}]
} -result {even foot n_a n_an odd}

test discharge-1.2 {a node that only an evaluating state reaches fails} -body {
    set definition [dict merge [single {CLK & A} {A}] {graph {outputs {Y dynamic} devices {{A dynamic n1} {A n1 foot}}}}]
    deck::discharges $definition
} -returnCodes error -result {no quiet legal state discharges n1}

test discharge-1.3 {a quiet evaluate phase precedes each closing phase of xor3} -body {
    set timeline [deck::timeline $xor3 $slowest]
    set clk [dict get $timeline edges CLK]
    set rises [lmap edge [lrange $clk 1 end] {expr {[lindex $edge 1] ? [lindex $edge 0] : [continue]}}]
    set closings [lmap event [dict get $timeline events] {
        expr {[dict get $event kind] eq "pin_rise" && [dict get $event input] in {A A_N} ? [dict get $event at] : [continue]}
    }]
    set counts {}
    set previous 0
    foreach at $closings {
        lappend counts [llength [lmap rise $rises {expr {$rise > $previous && $rise < $at ? $rise : [continue]}}]]
        set previous $at
    }
    lrange $counts 1 end
} -result 2

test timeline-2.6 {no source edge list of xor3 ever has both rails of a pair high} -body {
    set timeline [deck::timeline $xor3 $slowest]
    set edges [dict get $timeline edges]
    set times {}
    dict for {pin list} $edges {
        foreach edge [lrange $list 1 end] {
            lappend times [lindex $edge 0]
        }
    }
    set bad 0
    foreach time [lsort -real -unique $times] {
        set level [dict create]
        dict for {pin list} $edges {
            set value [lindex $list 0]
            foreach edge [lrange $list 1 end] {
                if {[lindex $edge 0] <= $time} {
                    set value [lindex $edge 1]
                }
            }
            dict set level $pin $value
        }
        foreach {rail complement} {A A_N B B_N C C_N} {
            if {[dict get $level $rail] && [dict get $level $complement]} {
                incr bad
            }
        }
    }
    set bad
} -result 0

# PHASES
# The shortest gap between two edge times of a timeline, the end included
proc shortest_phase {timeline} {
    set times {}
    dict for {pin list} [dict get $timeline edges] {
        foreach edge [lrange $list 1 end] {
            lappend times [lindex $edge 0]
        }
    }
    set times [lsort -real -unique $times]
    lappend times [dict get $timeline end]
    set least Inf
    foreach a [lrange $times 0 end-1] b [lrange $times 1 end] {
        set least [expr {min($least, $b - $a)}]
    }
    return $least
}

test phase-1.1 {at every slew the shortest phase of and2 and xor3 is the ramp and the settling margin} -body {
    set bad {}
    foreach slew $deck::slews {
        foreach definition [list [single {CLK & A & B} {A B}] $xor3] {
            set least [shortest_phase [deck::timeline $definition $slew]]
            if {abs($least - [deck::phase $slew]) > 1e-9 || $least < $slew / 0.6 + $deck::margin} {
                lappend bad "$slew: $least"
            }
        }
    }
    set bad
} -result {}

test phase-1.2 {a phase just shorter than the ramp and the settling margin is refused} -body {
    set least [expr {0.1 / 0.6 + $deck::margin}]
    deck::check_phases [dict create slew 0.1 end [expr {1.0 + 2 * $least}] \
        edges [list CLK [list 0 {1.0 1} [list [expr {1.0 + $least - 0.001}] 0]]]]
} -returnCodes error -match glob -result {phase of * ns from 1 ns is shorter than the ramp and settling margin, * ns at slew 0.1 ns}

test phase-1.3 {a phase of exactly the ramp and the settling margin passes} -body {
    set least [expr {0.1 / 0.6 + $deck::margin}]
    deck::check_phases [dict create slew 0.1 end [expr {1.0 + 2 * $least}] \
        edges [list CLK [list 0 {1.0 1} [list [expr {1.0 + $least}] 0]]]]
} -result {}

test phase-1.4 {a transient that ends just short of a phase after the last edge is refused} -body {
    set least [expr {0.1 / 0.6 + $deck::margin}]
    deck::check_phases [dict create slew 0.1 end [expr {1.0 + $least - 0.001}] edges {CLK {0 {1.0 1}}}]
} -returnCodes error -match glob -result {phase of * ns from 1 ns is shorter *}

test phase-1.5 {an edge of another source counts as the end of a phase} -body {
    set least [expr {0.1 / 0.6 + $deck::margin}]
    deck::check_phases [dict create slew 0.1 end 100.0 \
        edges [list CLK {0 {1.0 1}} A [list 0 [list [expr {1.0 + $least - 0.001}] 1]]]]
} -returnCodes error -match glob -result {phase of * ns from 1 ns is shorter *}

test phase-1.6 {a data input rises one phase after CLK and evaluate ends one phase later} -body {
    set slew [lindex $deck::slews 2]
    set timeline [deck::timeline [single {CLK & A & B} {A B}] $slew]
    set event [lsearch -inline -index 1 [dict get $timeline events] data_rise]
    set rises [lmap edge [lrange [dict get $timeline edges CLK] 1 end] {expr {[lindex $edge 1] ? [lindex $edge 0] : [continue]}}]
    set before [lindex [lmap rise $rises {expr {$rise < [dict get $event at] ? $rise : [continue]}}] end]
    list [format %.4f [expr {[dict get $event at] - $before}]] [format %.4f [expr {[dict get $event until] - [dict get $event at]}]] \
        [format %.4f [deck::phase $slew]]
} -result {2.7050 2.7050 2.7050}

test pwl-1.1 {a ramp runs from the edge for slew over 0.6} -body {
    deck::pwl {0 {1.0 1}} 0.06 1.8
} -result {pwl(0.0 0.0 1n 0.0 1.1n 1.8)}

test pwl-1.2 {an edge that keeps the level fails} -body {
    deck::pwl {1 {1.0 1}} 0.06 1.8
} -returnCodes error -result {edge at 1.0 ns does not change the level}

# DECK
test deck-1.1 {a netlist that lacks a pin of the function fails} -body {
    set corner {name tt_025C_1v80 process tt vdd 1.8 temp 25}
    deck::write dom_and2_x1 [single {CLK & A & B} {A B}] x1 $corner [case stand_in.spice] {{.lib models.lib tt}} \
        [file join [scratch] deck.sp]
} -returnCodes error -match glob -result {dom_and2_x1: port B is not on the subcircuit in *stand_in.spice}

# A deck of xor3 around a subcircuit with its ports and no devices
proc xor3_deck {{ports {A A_N B B_N C C_N CLK Y Y_N VPWR VGND VNB}}} {
    set folder [scratch]
    set netlist [file join $folder dom_xor3_dr_x1.spice]
    write_text $netlist ".subckt dom_xor3_dr_x1 $ports\n.ends\n"
    set path [file join $folder deck.sp]
    set corner {name tt_025C_1v80 process tt vdd 1.8 temp 25}
    set info [deck::write dom_xor3_dr_x1 $::xor3 x1 $corner $netlist {{.lib models.lib tt}} $path]
    set text ""
    foreach part [dict get $info parts] {
        set in [open [lindex $part 0]]
        append text [read $in]
        close $in
    }
    return [list $info $text]
}

test deck-1.3 {a netlist without the second output fails} -body {
    xor3_deck {A A_N B B_N C C_N CLK Y VPWR VGND VNB}
} -returnCodes error -match glob -result {dom_xor3_dr_x1: port Y_N is not on the subcircuit in *}

test deck-2.1 {xor3 leakage takes the 54 legal states and records both outputs} -body {
    lassign [xor3_deck] info text
    set bad {}
    foreach state [dict get $info leakage] {
        if {![cells::legal $::xor3 [dict get $state state]]} {
            lappend bad [dict get $state state]
        }
        set values [dict get $state state]
        dict for {output function} [dict get $::xor3 outputs] {
            if {[dict get $state high $output] != [cells::evaluate $function $values]} {
                lappend bad "$output at $values"
            }
        }
    }
    set first [lindex [dict get $info leakage] 0]
    list [llength [dict get $info leakage]] $bad [dict get $first outputs] \
        [regexp -line {^print leak_0 leak_y_0 leak_y_n_0$} $text]
} -result {54 {} {Y leak_y_0 Y_N leak_y_n_0} 1}

test deck-2.2 {the node set precharges both dynamic nodes} -body {
    lassign [xor3_deck] info text
    lsearch -inline -all [split $text \n] .nodeset*
} -result {{.nodeset v(xleak.dynamic)=1.8 v(xleak.dynamic_n)=1.8 v(leak_y)=0 v(leak_y_n)=0}}

test deck-2.3 {Y_N events probe Y_N and its own dynamic node} -body {
    lassign [xor3_deck] info text
    set events [dict get $info events [lindex $deck::slews 0]]
    set rise [lsearch -index 3 $events Y_N]
    set lines [split $text \n]
    list [dict get [lindex $events $rise] kind] \
        [lsearch -inline -glob $lines "meas tran d_e${rise}_p0 *"] \
        [lsearch -inline -glob $lines "meas tran w_e${rise}_p0 *"] \
        [llength [lsearch -all -glob $lines {c* p?_y_n 0 *}]]
} -match glob -result {clock_rise {meas tran d_e*_p0 trig v(p0_clk) val=0.9 rise=1 td=* targ v(p0_y_n) val=0.9 rise=1 td=*} {meas tran w_e*_p0 trig v(p0_clk) val=0.9 rise=1 td=* targ v(xp0.dynamic_n) val=0.18* fall=1 td=*} 25}

test deck-3.1 {each slew runs in a session of its own, the measures split between them} -body {
    lassign [xor3_deck] info text
    set parts [lrange [dict get $info parts] 0 end-1]
    set union [concat {*}[lmap part $parts {lindex $part 1}]]
    set ramps {}
    foreach part $parts {
        set in [open [lindex $part 0]]
        set deck [read $in]
        close $in
        regexp -line {^vp0_clk p0_clk 0 pwl\(0.0 0.0 (\S+) 0.0 (\S+) } $deck -> at end
        lappend ramps [format %.4f [expr {[string trimright $end n] - [string trimright $at n]}]]
    }
    list [llength $parts] [expr {$union eq [dict get $info measures]}] $ramps \
        [lmap part $parts {file tail [lindex $part 0]}]
} -result {5 1 {0.0167 0.0886 0.2041 0.4705 1.0846} {deck.slew0.sp deck.slew1.sp deck.slew2.sp deck.slew3.sp deck.slew4.sp}}

test deck-3.4 {each slew session carries its own truncation tolerance, tighter at the fastest and slowest slews} -body {
    lassign [xor3_deck] info text
    lmap part [lrange [dict get $info parts] 0 end-1] {
        set in [open [lindex $part 0]]
        set deck [read $in]
        close $in
        regexp -line {^\.option trtol=(\S+)$} $deck -> trtol
        set trtol
    }
} -result {0.15 1.0 1.0 1.0 0.5}

test deck-3.5 {a 4 by 4 cell runs four slew sessions of four copies} -body {
    set folder [scratch]
    set netlist [file join $folder dom_xor3_dr_x1.spice]
    write_text $netlist ".subckt dom_xor3_dr_x1 A A_N B B_N C C_N CLK Y Y_N VPWR VGND VNB\n.ends\n"
    set corner {name tt_025C_1v80 process tt vdd 1.8 temp 25}
    set info [deck::write dom_xor3_dr_x1 $::xor3 x1 $corner $netlist {{.lib models.lib tt}} [file join $folder deck.sp] 4]
    list [llength [dict get $info parts]] [llength [dict get $info points]] [dict get $info slews] [dict get $info loads]
} -result {5 16 {0.01 0.122474 0.282311 0.650743} {0.0005 0.0034085 0.0088993 0.0232356}}

test deck-3.3 {the leakage runs in a session of its own with no table copy and no transient} -body {
    lassign [xor3_deck] info text
    lassign [lindex [dict get $info parts] end] path leak_names
    set in [open $path]
    set deck [split [read $in] \n]
    close $in
    list [file tail $path] [llength [lsearch -all $deck op]] [llength [lsearch -all -regexp $deck {^(xp|vp|tran )}]] \
        [llength $leak_names] [lrange $leak_names 0 2] [lindex $deck 1]
} -result {deck.sp 54 0 162 {leak_0 leak_y_0 leak_y_n_0} {.lib models.lib tt}}

test deck-3.2 {a short timeline runs each slew in a session of its own too} -body {
    set folder [scratch]
    set netlist [file join $folder dom_and2_x1.spice]
    write_text $netlist ".subckt dom_and2_x1 A B CLK Y VPWR VGND VNB\n.ends\n"
    set corner {name tt_025C_1v80 process tt vdd 1.8 temp 25}
    set info [deck::write dom_and2_x1 [single {CLK & A & B} {A B}] x1 $corner $netlist {{.lib models.lib tt}} [file join $folder deck.sp]]
    list [llength [dict get $info parts]] [llength [glob -directory $folder *.sp]]
} -result {6 6}

test deck-1.2 {a missing netlist fails} -body {
    deck::ports [case no_such.spice] dom_and2_x1
} -returnCodes error -match glob -result {dom_and2_x1: no extracted netlist *no_such.spice (run signoff extract first)}

# SETTLING
test settled-1.1 {an output that settles inside its phase passes} -body {
    results::settled {delay 0.5 slew 0.3} 1.102e-9 0.12 "event 0"
} -result {}

test settled-1.2 {an output that settles just past the end of its phase fails} -body {
    results::settled {delay 0.5 slew 0.3} [expr {(0.1 + 0.5 + 0.5 - 0.001) * 1e-9}] 0.12 "event 3 (clock_rise) at point 7"
} -returnCodes error -result {event 3 (clock_rise) at point 7: the output settles 1.1 ns into a phase of 1.099 ns}

test settled-1.3 {a dynamic node that reaches its level just past the end of its phase fails} -body {
    results::settled {delay 0.1 slew 0.03 width 0.9} 0.949e-9 0.06 "event 1"
} -returnCodes error -result {event 1: the dynamic node settles 0.95 ns into a phase of 0.949 ns}

# LOGS
test parse-1.1 {a whole log gives every value} -body {
    dict get [results::parse [case char_good.out] $names] d_e1_p1
} -result 1.5e-10

test parse-1.2 {a measure that failed is an error} -body {
    results::parse [case char_failed_measure.out] $names
} -returnCodes error -match glob -result {*d_e1_p0 is not a number: 'failed'}

test parse-1.3 {a missing result is an error} -body {
    results::parse [case char_missing.out] $names
} -returnCodes error -match glob -result {*no value for s_e0_p1*}

test parse-1.4 {a garbled value is an error} -body {
    results::parse [case char_garbled.out] $names
} -returnCodes error -match glob -result {*d_e0_p0 is not a number: '1.0e-10x'}

test parse-1.8 {a value of nan is an error} -body {
    set path [file join [scratch] nan.log]
    set in [open [case char_good.out]]
    set text [read $in]
    close $in
    set out [open $path w]
    puts -nonewline $out [string map {"s_e1_p1             =  7.0e-11" "s_e1_p1             =  nan"} $text]
    close $out
    results::parse $path $names
} -returnCodes error -match glob -result {*s_e1_p1 is not a number: 'nan'}

test parse-1.5 {a deck that ngspice stopped on is an error} -body {
    results::parse [case char_stopped.out] $names
} -returnCodes error -match glob -result {*ngspice stopped before the end of the deck}

test parse-1.6 {an error line is an error} -body {
    results::parse [case char_error.out] $names
} -returnCodes error -match glob -result {*ngspice reports: Error: no such vector y}

test parse-1.7 {a missing log is an error} -body {
    results::parse [case no_such.log] $names
} -returnCodes error -match glob -result {no ngspice log *no_such.log}

test parse-1.9 {notes in the message file pass with a whole log} -body {
    dict get [results::parse [case char_good.out] $names [case ngspice_notes.err]] d_e1_p1
} -result 1.5e-10

test parse-1.10 {an error line in the message file is an error} -body {
    results::parse [case char_good.out] $names [case ngspice_error.err]
} -returnCodes error -match glob -result {*ngspice_error.err: ngspice reports: Error: singular matrix*}

test parse-1.11 {a message file that is missing is an error} -body {
    results::parse [case char_good.out] $names [case no_such.err]
} -returnCodes error -match glob -result {no ngspice message file *no_such.err}

# WORST AND GREATEST
test greatest-1.1 {the greater value last} -body {
    results::greatest {1.0 3.0}
} -result {3.0 1}

test greatest-1.2 {the greater value first} -body {
    results::greatest {3.0 1.0}
} -result {3.0 0}

test greatest-1.3 {no values fail} -body {
    results::greatest {}
} -returnCodes error -result {no values to choose from}

test worst-1.1 {each point takes its slower side state, in either order} -body {
    set figures [results::tables $plan [results::parse [case char_good.out] $::names]]
    lmap entry [results::worst $figures clock_rise:Y delay [dict get $plan points]] {dict get $entry delay}
} -result {0.3 0.2}

test worst-1.2 {an arc with no events fails} -body {
    results::worst {} data_rise:Y:A delay [dict get $plan points]
} -returnCodes error -result {no events for arc data_rise:Y:A}

# Two side states of the A to Y_N arc, the slower one first at one point and
# second at the other
test worst-1.3 {a data arc of the second output takes its slower side state, in either order} -body {
    set figures {
        data_rise:Y:A   {{0 {delay 0.9}} {1 {delay 0.9}}}
        data_rise:Y_N:A {{0 {delay 0.25}} {1 {delay 0.1}} {0 {delay 0.15}} {1 {delay 0.35}}}
    }
    lmap entry [results::worst $figures data_rise:Y_N:A delay [dict get $plan points]] {dict get $entry delay}
} -result {0.25 0.35}

# PULSE WIDTHS
set width_points {{index 0 slew 0.01 load 0.001} {index 1 slew 0.01 load 0.002} {index 2 slew 0.6 load 0.001}}

test widths-1.1 {the wider of two loads, wider one second} -body {
    results::widths {clock_fall:Y {{0 {width 0.2}} {1 {width 0.3}} {2 {width 0.4}}}} clock_fall:Y $width_points {0.01 0.6}
} -result {0.3 1.0}

test widths-1.2 {the wider of two loads, wider one first} -body {
    results::widths {clock_fall:Y {{0 {width 0.3}} {1 {width 0.2}} {2 {width 1.2}}}} clock_fall:Y $width_points {0.01 0.6}
} -result {0.3 1.2}

test widths-1.3 {a width just under the full ramp takes the ramp} -body {
    results::widths {clock_rise:Y {{0 {width 0.01}} {1 {width 0.01}} {2 {width 0.999}}}} clock_rise:Y $width_points {0.01 0.6}
} -result {0.016666666666666666 1.0}

test widths-1.4 {a slew with no width fails} -body {
    results::widths {clock_rise:Y {{0 {width 0.2}}}} clock_rise:Y $width_points {0.01 0.6}
} -returnCodes error -result {clock_rise:Y has no width at slew 0.6 ns}

# At the first slew Y is the wider output, at the second Y_N
set two_outputs {
    clock_rise:Y   {{0 {width 0.5}} {1 {width 0.2}} {2 {width 1.1}}}
    clock_rise:Y_N {{0 {width 0.3}} {1 {width 0.4}} {2 {width 1.4}}}
}

test widths-2.1 {the wider of two outputs, in either order} -body {
    set arcs {clock_rise:Y clock_rise:Y_N}
    list [results::widths $two_outputs $arcs $width_points {0.01 0.6}] \
        [results::widths $two_outputs [lreverse $arcs] $width_points {0.01 0.6}]
} -result {{0.5 1.4} {0.5 1.4}}

test widths-2.2 {a second output with no events fails} -body {
    results::widths [dict remove $two_outputs clock_rise:Y_N] {clock_rise:Y clock_rise:Y_N} $width_points {0.01 0.6}
} -returnCodes error -result {no events for clock_rise:Y_N}

# FIGURES
test tables-1.1 {rise energy leaves out the load's CV2} -body {
    set figures [results::tables $plan [results::parse [case char_good.out] $::names]]
    set entry [lindex [dict get $figures clock_rise:Y] 0 1]
    format %.6f [dict get $entry energy]
} -result [format %.6f [expr {(1.8 * 1.0e-14 - 0.03e-9 * 1e-9 - 1e-15 * 1.8 * 1.8) * 1e12}]]

test tables-1.2 {leakage is kept per state in nW} -body {
    dict get [results::tables $plan [results::parse [case char_good.out] $::names]] leakage
} -result {{CLK 0 A 0 B 0} 0.5 {CLK 1 A 1 B 1} 0.03}

test tables-1.3 {a state whose output is not the function's fails} -body {
    set values [results::parse [case char_good.out] $::names]
    dict set values leak_y_1 0.2
    results::tables $plan $values
} -returnCodes error -result {state CLK 1 A 1 B 1 holds Y at 0.2 V, not 1.8 V}

test tables-1.5 {an output just inside 10 % of VDD from its level passes} -body {
    set values [results::parse [case char_good.out] $::names]
    dict set values leak_y_1 1.63
    dict get [results::tables $plan $values] leakage
} -result {{CLK 0 A 0 B 0} 0.5 {CLK 1 A 1 B 1} 0.03}

test tables-1.6 {an output just past 10 % of VDD from its level fails} -body {
    set values [results::parse [case char_good.out] $::names]
    dict set values leak_y_1 1.61
    results::tables $plan $values
} -returnCodes error -result {state CLK 1 A 1 B 1 holds Y at 1.61 V, not 1.8 V}

# A plan of one table point with a clock event on each output of xor3, and
# its log
set two_plan {
    vdd 1.8
    points {{index 0 slew 0.01 load 0.001}}
    events {0.01 {
        {kind clock_rise output Y at 1.0 until 2.0 state {A 1 A_N 0 B 0 B_N 1 C 0 C_N 1}}
        {kind clock_rise output Y_N at 3.0 until 4.0 state {A 0 A_N 1 B 0 B_N 1 C 0 C_N 1}}
    }}
    leakage {
        {name leak_0 outputs {Y leak_y_0 Y_N leak_y_n_0} state {CLK 1 A 1 A_N 0 B 0 B_N 1 C 0 C_N 1} high {Y 1 Y_N 0}}
        {name leak_1 outputs {Y leak_y_1 Y_N leak_y_n_1} state {CLK 1 A 0 A_N 1 B 0 B_N 1 C 0 C_N 1} high {Y 0 Y_N 1}}
    }
}
set two_names {leak_0 leak_y_0 leak_y_n_0 leak_1 leak_y_1 leak_y_n_1
    q_e0_p0 d_e0_p0 s_e0_p0 w_e0_p0 q_e1_p0 d_e1_p0 s_e1_p0 w_e1_p0}
set two_log {leak_0 = 2.0e-10
leak_y_0 = 1.8
leak_y_n_0 = 1.0e-06
leak_1 = 3.0e-10
leak_y_1 = 2.0e-06
leak_y_n_1 = 1.79
q_e0_p0             =  -1.0e-14 from=  1.0e-09 to=  2.0e-09
d_e0_p0             =  1.0e-10 targ=  1.1e-09 trig=  1.0e-09
s_e0_p0             =  4.0e-11 targ=  1.1e-09 trig=  1.0e-09
w_e0_p0             =  8.0e-11 targ=  1.1e-09 trig=  1.0e-09
q_e1_p0             =  -1.2e-14 from=  3.0e-09 to=  4.0e-09
d_e1_p0             =  1.2e-10 targ=  3.1e-09 trig=  3.0e-09
s_e1_p0             =  5.0e-11 targ=  3.1e-09 trig=  3.0e-09
w_e1_p0             =  9.0e-11 targ=  3.1e-09 trig=  3.0e-09
deck done
}

proc two_log {{edits {}}} {
    set text $::two_log
    foreach {old new} $edits {
        if {[string first $old $text] < 0} {
            error "the log has no '$old' to replace"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join [scratch] two.log]
    write_text $path $text
    return $path
}

test two-1.1 {both outputs of a whole log give their figures} -body {
    set figures [results::tables $two_plan [results::parse [two_log] $two_names]]
    list [lsort [dict keys $figures]] [dict get [lindex [dict get $figures clock_rise:Y_N] 0 1] delay]
} -result {{clock_rise:Y clock_rise:Y_N leakage} 0.12}

test two-1.2 {a failed measure of the second output is an error} -body {
    results::parse [two_log {"d_e1_p0             =  1.2e-10" "d_e1_p0             =  failed"}] $two_names
} -returnCodes error -match glob -result {*d_e1_p0 is not a number: 'failed'}

test two-1.3 {a garbled pulse width of the second output is an error} -body {
    results::parse [two_log {"w_e1_p0             =  9.0e-11" "w_e1_p0             =  9.0e-11s"}] $two_names
} -returnCodes error -match glob -result {*w_e1_p0 is not a number: '9.0e-11s'}

test two-1.4 {a missing level of the second output is an error} -body {
    results::parse [two_log {"leak_y_n_1 = 1.79
" ""}] $two_names
} -returnCodes error -match glob -result {*no value for leak_y_n_1*}

test two-1.5 {a second output at the wrong level is an error} -body {
    results::tables $two_plan [results::parse [two_log {"leak_y_n_1 = 1.79" "leak_y_n_1 = 0.4"}] $two_names]
} -returnCodes error -result {state CLK 1 A 0 A_N 1 B 0 B_N 1 C 0 C_N 1 holds Y_N at 0.4 V, not 1.8 V}

test tables-1.4 {negative leakage fails} -body {
    set values [results::parse [case char_good.out] $::names]
    dict set values leak_0 -1e-12
    results::tables $plan $values
} -returnCodes error -result {leakage of state CLK 0 A 0 B 0 is negative: -1e-12 W}

# LIBERTY
test liberty-1.1 {a table of the wrong size fails} -body {
    liberty::table 0 cell_rise delay_x1 {{delay 1}} delay {0.01 0.02} {0.001}
} -returnCodes error -result {cell_rise: 1 entries for 2 by 1 points}

test liberty-1.2 {a value that is not a number fails} -body {
    liberty::number nan
} -returnCodes error -result {not a number: 'nan'}

test liberty-1.3 {a when condition lists every pin of the state} -body {
    liberty::when {CLK 1 A 0 B 1}
} -result {CLK&!A&B}

# A cell dict as char::figures returns it, with made-up figures that grow
# with the table point, and leakage for the legal states only
proc hand_cell {name definition drive {size 5}} {
    set inputs [dict get $definition inputs]
    set outputs [dict keys [dict get $definition outputs]]
    lassign [deck::axes $drive $size] slews loads
    set count [expr {[llength $slews] * [llength $loads]}]
    set entries {}
    for {set index 0} {$index < $count} {incr index} {
        lappend entries [dict create delay [expr {0.1 + 0.01 * $index}] slew [expr {0.05 + 0.01 * $index}] \
            energy [expr {0.002 + 0.0001 * $index}] charge 3.6e-15]
    }
    set falling [lmap entry $entries {dict replace $entry charge -3.6e-15}]
    set tables [dict create idle_rise $falling idle_fall $entries]
    foreach input $inputs {
        dict set tables pin_rise:$input $falling
        dict set tables pin_fall:$input $entries
    }
    set arcs [deck::arcs $definition]
    foreach output $outputs {
        dict set tables clock_rise:$output $entries
        dict set tables clock_fall:$output $entries
        foreach input [dict get $arcs $output] {
            dict set tables data_rise:$output:$input $entries
        }
    }
    set leakage {}
    set number 0
    foreach state [cells::states [concat CLK $inputs]] {
        if {[cells::legal $definition $state]} {
            lappend leakage $state [expr {0.1 + 0.001 * [incr number]}]
        }
    }
    set widths [lmap slew $slews {expr {max(0.2, $slew / 0.6)}}]
    return [dict create name $name area 41.616 outputs [dict get $definition outputs] inputs $inputs \
        arcs $arcs drive $drive vdd 1.8 figures [dict create leakage $leakage] tables $tables \
        evaluate_width $widths precharge_width $widths slews $slews loads $loads \
        constraints [dict create {*}[concat {*}[lmap input $inputs {list $input {setup -0.04 hold 0.02}}]]]]
}

proc hand_liberty {} {
    set path [file join [scratch] diode_domino__tt_025C_1v80.lib]
    set corner {name tt_025C_1v80 process tt vdd 1.8 temp 25}
    liberty::write $path $corner [list [hand_cell dom_xor3_dr_x1 $::xor3 x1] \
        [hand_cell dom_and2_x1 [single {CLK & A & B} {A B}] x1]] "tests/char.test"
    return $path
}

# Related pins of the timing groups of one output pin
proc timing_from {path cell pin} {
    lmap group [libread::children [libread::pin $path $cell $pin] timing] {
        dict get $group attributes related_pin
    }
}

test liberty-2.1 {a two-output cell has a pin group for each output with its function} -body {
    source [file join $root gen libread.tcl]
    set path [hand_liberty]
    list [libread::pins $path dom_xor3_dr_x1] \
        [libread::direction $path dom_xor3_dr_x1 Y_N] \
        [libread::pin_attribute $path dom_xor3_dr_x1 Y function] \
        [libread::pin_attribute $path dom_xor3_dr_x1 Y_N function]
} -result {{A A_N B B_N C C_N CLK Y Y_N} output CLK&((A&B_N&C_N)|(A_N&B&C_N)|(A_N&B_N&C)|(A&B&C)) CLK&((A_N&B_N&C_N)|(A&B&C_N)|(A&B_N&C)|(A_N&B&C))}

test liberty-2.2 {each output has timing from CLK and from every input with an arc to it} -body {
    set path [hand_liberty]
    list [timing_from $path dom_xor3_dr_x1 Y] [timing_from $path dom_xor3_dr_x1 Y_N] \
        [lindex [dict get [libread::timing_table $path dom_xor3_dr_x1 Y_N A_N cell_rise] values] 2 2]
} -result {{CLK CLK A A_N B B_N C C_N} {CLK CLK A A_N B B_N C C_N} 0.22}

# A library with a 4 by 4 cell beside a 5 by 5 one of the same drive
proc coarse_liberty {} {
    set path [file join [scratch] diode_domino__tt_025C_1v80.lib]
    set corner {name tt_025C_1v80 process tt vdd 1.8 temp 25}
    liberty::write $path $corner [list [hand_cell dom_xor3_dr_x2 $::xor3 x2 4] \
        [hand_cell dom_and2_x2 [single {CLK & A & B} {A B}] x2]] "tests/char.test"
    return $path
}

test liberty-3.1 {a 4 by 4 cell has templates of its own and leaves out one slew and one load} -body {
    set path [coarse_liberty]
    set table [libread::timing_table $path dom_xor3_dr_x2 Y CLK cell_rise rising_edge]
    set other [libread::timing_table $path dom_and2_x2 Y CLK cell_rise rising_edge]
    list [dict get $table index] [llength [dict get $table values]] [llength [dict get $other values]] \
        [dict get [libread::arc_table $path dom_xor3_dr_x2 CLK CLK timing rise_constraint min_pulse_width] index]
} -result {{{0.01 0.122474 0.282311 0.650743} {0.0005 0.0034085 0.0232356 0.0606665}} 4 5 {{0.01 0.122474 0.282311 0.650743}}}

test liberty-3.2 {the quoted point is on the axes of every drive's 4 by 4 table} -body {
    lmap drive {x1 x2 x4} {
        lassign [deck::axes $drive 4] slews loads
        list [llength $slews] [llength $loads] [expr {0.122474 in $slews}] [expr {0.0034085 in $loads}]
    }
} -result {{4 4 1 1} {4 4 1 1} {4 4 1 1}}

test liberty-3.3 {pin capacitance is taken at the same slew in a 4 by 4 cell} -body {
    set path [coarse_liberty]
    list [libread::capacitance $path dom_xor3_dr_x2 A] [libread::capacitance $path dom_and2_x2 A]
} -result {0.002 0.002}

test liberty-4.1 {each data input carries a setup_rising and a hold_falling check of its fall, CLK none} -body {
    set path [hand_liberty]
    set found {}
    foreach pin {A C_N CLK} {
        foreach group [libread::children [libread::pin $path dom_xor3_dr_x1 $pin] timing] {
            set type [dict get $group attributes timing_type]
            if {$type eq "min_pulse_width"} continue
            lappend found $pin $type [lmap table [dict get $group groups] {dict get $table type}] \
                [lindex [dict get [libread::table $path $pin [lindex [dict get $group groups] 0]] values] 0 0]
        }
    }
    set found
} -result {A setup_rising fall_constraint -0.04 A hold_falling fall_constraint 0.02 C_N setup_rising fall_constraint -0.04 C_N hold_falling fall_constraint 0.02}

test liberty-4.2 {a data input with no fall constraints fails} -body {
    set cell [hand_cell dom_and2_x1 [single {CLK & A & B} {A B}] x1]
    dict unset cell constraints B
    liberty::write [file join [scratch] lib.lib] {name tt_025C_1v80 process tt vdd 1.8 temp 25} [list $cell] test
} -returnCodes error -result {dom_and2_x1: no fall constraints for pin B}

test liberty-3.4 {a table size that is not written fails} -body {
    deck::axes x1 3
} -returnCodes error -result {tables of 3 points a side are not written}

test liberty-3.5 {OpenSTA reads a library with 4 by 4 and 5 by 5 cells with no warning} -body {
    if {[auto_execok sta] eq ""} {
        error "sta is not on PATH"
    }
    set path [coarse_liberty]
    set script [file join [file dirname $path] read.tcl]
    write_text $script "read_liberty $path\nputs \"read done\"\n"
    set output [exec sta -no_init -no_splash -exit $script 2>@1]
    list [regexp -nocase {warning|error} $output] [string trim $output]
} -result {0 {read done}}

test liberty-2.6 {CLK to each output is a rising-edge evaluate arc and a falling-edge precharge arc} -body {
    set path [hand_liberty]
    set arcs {}
    foreach group [libread::children [libread::pin $path dom_xor3_dr_x1 Y_N] timing] {
        if {[dict get $group attributes related_pin] ne "CLK"} continue
        lappend arcs [dict get $group attributes timing_type] [lmap table [dict get $group groups] {dict get $table type}] \
            [dict exists $group attributes timing_sense]
    }
    set arcs
} -result {rising_edge {cell_rise rise_transition} 0 falling_edge {cell_fall fall_transition} 0}

test liberty-2.3 {leakage is given for the 54 legal states, and none has both rails high} -body {
    set path [hand_liberty]
    set states [libread::leakage_states $path dom_xor3_dr_x1]
    set bad [lsearch -all -inline -regexp [dict keys $states] {(^|&)A&A_N|(^|&)B&B_N|(^|&)C&C_N}]
    list [dict size $states] $bad [lindex [dict keys $states] 0]
} -result {54 {} !CLK&!A&!A_N&!B&!B_N&!C&!C_N}

test liberty-2.4 {OpenSTA reads a two-output cell with no warning} -body {
    if {[auto_execok sta] eq ""} {
        error "sta is not on PATH"
    }
    set path [hand_liberty]
    set script [file join [file dirname $path] read.tcl]
    write_text $script "read_liberty $path\nputs \"read done\"\n"
    set output [exec sta -no_init -no_splash -exit $script 2>@1]
    list [regexp -nocase {warning|error} $output] [string trim $output]
} -result {0 {read done}}

test liberty-2.5 {Yosys reads a two-output cell} -body {
    if {[auto_execok yosys] eq ""} {
        error "yosys is not on PATH"
    }
    set path [hand_liberty]
    set blackboxes [file join [file dirname $path] blackboxes.v]
    set output [exec yosys -p "read_liberty -lib $path; write_verilog -blackboxes $blackboxes" 2>@1]
    set in [open $blackboxes]
    set text [read $in]
    close $in
    list [regexp -nocase {warning|error} $output] [regexp {Imported 2 cell types} $output] \
        [regexp {module dom_xor3_dr_x1\(} $text] [regexp -line {^\s*output Y_N;} $text]
} -result {0 1 1 1}

cleanupTests
