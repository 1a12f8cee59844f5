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

# A plan of two table points and two clock events, as deck::write returns it
set plan {
    vdd 1.8
    points {{index 0 slew 0.01 load 0.001} {index 1 slew 0.01 load 0.002}}
    events {
        {kind clock_rise at 1.0 until 2.0 state {A 1 B 1}}
        {kind clock_rise at 3.0 until 4.0 state {A 1 B 1}}
    }
    leakage {
        {name leak_0 output leak_y_0 state {CLK 0 A 0 B 0} high 0}
        {name leak_1 output leak_y_1 state {CLK 1 A 1 B 1} high 1}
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

# ARCS
test arcs-1.1 {and2 has one clock arc, a data arc for each input and an idle block} -body {
    deck::blocks {CLK & A & B} {A B}
} -result {{kind clock state {A 1 B 1}} {kind data input A state {B 1 A 0}} {kind data input B state {A 1 B 0}} {kind idle state {A 0 B 0}}}

test arcs-1.2 {a function that is true with its inputs low fails} -body {
    deck::blocks {CLK | A} {A}
} -returnCodes error -result {function 'CLK | A' is true with every input low}

test arcs-1.3 {a clock arc is taken for each minimal true vector and for every input high} -body {
    lmap block [deck::blocks {CLK & (A | B)} {A B}] {
        expr {[dict get $block kind] eq "clock" ? [dict get $block state] : [continue]}
    }
} -result {{A 0 B 1} {A 1 B 0} {A 1 B 1}}

test arcs-1.4 {maj3 has three minimal clock arcs and the all-high one} -body {
    lmap block [deck::blocks {CLK & ((A & B) | (B & C) | (A & C))} {A B C}] {
        expr {[dict get $block kind] eq "clock" ? [dict get $block state] : [continue]}
    }
} -result {{A 0 B 1 C 1} {A 1 B 0 C 1} {A 1 B 1 C 0} {A 1 B 1 C 1}}

# TIMELINE
test timeline-1.1 {every input rises and falls once in the closing precharge phase} -body {
    set timeline [deck::timeline {CLK & A & B} {A B}]
    lmap event [dict get $timeline events] {
        expr {[string match pin_* [dict get $event kind]] ? "[dict get $event kind] [dict get $event input]" : [continue]}
    }
} -result {{pin_rise A} {pin_fall A} {pin_rise B} {pin_fall B}}

test timeline-1.2 {inputs change only while CLK is low, or rise in evaluate} -body {
    set timeline [deck::timeline {CLK & A & B} {A B}]
    set clock [lrange [dict get $timeline edges CLK] 1 end]
    set bad {}
    foreach input {A B} {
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
    set bad
} -result {}

test pwl-1.1 {a ramp runs from the edge for slew over 0.6} -body {
    deck::pwl {0 {1.0 1}} 0.06 1.8
} -result {pwl(0.0 0.0 1n 0.0 1.1n 1.8)}

test pwl-1.2 {an edge that keeps the level fails} -body {
    deck::pwl {1 {1.0 1}} 0.06 1.8
} -returnCodes error -result {edge at 1.0 ns does not change the level}

# DECK
test deck-1.1 {a netlist that lacks a pin of the function fails} -body {
    set corner {name tt_025C_1v80 process tt vdd 1.8 temp 25}
    deck::write dom_and2_x1 {A B} {CLK & A & B} x1 $corner [case stand_in.spice] models.lib \
        [file join [scratch] deck.sp]
} -returnCodes error -match glob -result {dom_and2_x1: port B is not on the subcircuit in *stand_in.spice}

test deck-1.2 {a missing netlist fails} -body {
    deck::ports [case no_such.spice] dom_and2_x1
} -returnCodes error -match glob -result {dom_and2_x1: no extracted netlist *no_such.spice (run signoff extract first)}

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
    lmap entry [results::worst $figures clock_rise delay [dict get $plan points]] {dict get $entry delay}
} -result {0.3 0.2}

test worst-1.2 {an arc with no events fails} -body {
    results::worst {} data_rise:A delay [dict get $plan points]
} -returnCodes error -result {no events for arc data_rise:A}

# PULSE WIDTHS
set width_points {{index 0 slew 0.01 load 0.001} {index 1 slew 0.01 load 0.002} {index 2 slew 0.6 load 0.001}}

test widths-1.1 {the wider of two loads, wider one second} -body {
    results::widths {clock_fall {{0 {width 0.2}} {1 {width 0.3}} {2 {width 0.4}}}} clock_fall $width_points {0.01 0.6}
} -result {0.3 1.0}

test widths-1.2 {the wider of two loads, wider one first} -body {
    results::widths {clock_fall {{0 {width 0.3}} {1 {width 0.2}} {2 {width 1.2}}}} clock_fall $width_points {0.01 0.6}
} -result {0.3 1.2}

test widths-1.3 {a width just under the full ramp takes the ramp} -body {
    results::widths {clock_rise {{0 {width 0.01}} {1 {width 0.01}} {2 {width 0.999}}}} clock_rise $width_points {0.01 0.6}
} -result {0.016666666666666666 1.0}

test widths-1.4 {a slew with no width fails} -body {
    results::widths {clock_rise {{0 {width 0.2}}}} clock_rise $width_points {0.01 0.6}
} -returnCodes error -result {clock_rise has no width at slew 0.6 ns}

# FIGURES
test tables-1.1 {rise energy leaves out the load's CV2} -body {
    set figures [results::tables $plan [results::parse [case char_good.out] $::names]]
    set entry [lindex [dict get $figures clock_rise] 0 1]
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

cleanupTests
