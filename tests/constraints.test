package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
set case_folder [file join $root tests cases]

proc case {name} {
    return [file join $::case_folder $name]
}

proc scratch {} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        constraints-[pid]-[clock microseconds]]
    file mkdir $folder
    return $folder
}

proc read_text {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc single {function inputs} {
    return [dict create inputs $inputs outputs [list Y $function] nodes {Y dynamic} rails {} legal ""]
}

set and2 [single {CLK & A & B} {A B}]
set corner {name tt_025C_1v80 process tt vdd 1.8 temp 25}
set models {{.lib "/kit/combined/sky130.lib.spice" tt}}

# The deck and plan of dom_and2_x1 at tt on the stand-in netlist
proc and2_deck {} {
    set folder [scratch]
    set path [file join $folder dom_and2_x1.constraints.sp]
    set plan [constraints::write dom_and2_x1 $::and2 x1 $::corner [case constraint_cell.spice] $::models $path]
    return [list $plan [read_text $path] $folder]
}

# Values of a committed log for the and2 plan, in ps, rounded
proc and2_values {log} {
    lassign [and2_deck] plan text folder
    file delete -force $folder
    set values [results::parse [case $log] [dict get $plan measures]]
    set result {}
    dict for {input constraint} [constraints::values $plan $values] {
        lappend result $input [format %.1f [expr {[dict get $constraint setup] * 1000}]] \
            [format %.1f [expr {[dict get $constraint hold] * 1000}]]
    }
    return $result
}

# CASES
test cases-1.1 {and2 has one case for each input} -body {
    constraints::cases $and2
} -result {{input A output Y state {A 1 B 1}} {input B output Y state {A 1 B 1}}}

test cases-1.2 {ao21's B1 has a case for each side state that leaves the output low} -body {
    lmap case [constraints::cases [single {CLK & ((A1 & A2) | B1)} {A1 A2 B1}]] {
        list [dict get $case input] [dict get $case state]
    }
} -result {{A1 {A1 1 A2 1 B1 0}} {A2 {A1 1 A2 1 B1 0}} {B1 {A1 0 A2 0 B1 1}} {B1 {A1 0 A2 1 B1 1}} {B1 {A1 1 A2 0 B1 1}}}

test cases-1.3 {xor3 has two legal side states for each input and output} -body {
    set definition [cells::definition xor3]
    set bad {}
    set count [dict create]
    foreach case [constraints::cases $definition] {
        if {![cells::legal $definition [dict get $case state]]} {
            lappend bad $case
        }
        dict incr count [dict get $case output]:[dict get $case input]
    }
    list $bad [lsort -unique [dict values $count]] [dict size $count]
} -result {{} 2 12}

test cases-1.4 {a function that no input alone turns true fails} -body {
    constraints::cases [single {CLK} {A}]
} -returnCodes error -result {no input alone turns an output true}

# DECK
test deck-1.1 {the deck starts with its title and the model lines it is given} -body {
    lassign [and2_deck] plan text folder
    file delete -force $folder
    lrange [split $text \n] 0 3
} -match glob -result {{dom_and2_x1 input fall constraints at tt_025C_1v80} {.lib "/kit/combined/sky130.lib.spice" tt} {.include *constraint_cell.spice} {.temp 25}}

test deck-1.2 {one copy of the cell at the middle load, each input on its own source} -body {
    lassign [and2_deck] plan text folder
    file delete -force $folder
    list [lsearch -all -inline -regexp [split $text \n] {^(x|c)}] \
        [lmap line [lsearch -all -inline -regexp [split $text \n] {^v}] {lindex $line 0}]
} -result {{{x0 in_a in_b in_clk out_y vpwr 0 0 dom_and2_x1} {cout_y out_y 0 0.0034085p}} {vvpwr vin_clk vin_a vin_b}}

test deck-1.3 {each case has the coarse offsets, a reference and two fine points for each crossing} -body {
    lassign [and2_deck] plan text folder
    file delete -force $folder
    list [llength [regexp -all -inline -line {^meas tran c0_m\d+ min v\(x0\.dynamic\)} $text]] \
        [regexp -all -line {^meas tran c1_ref trig v\(in_clk\) val=0.9 rise=1 .* targ v\(x0\.dynamic\) val=0.18 fall=1} $text] \
        [llength [regexp -all -inline -line {^meas tran c1_f\d+ min} $text]] \
        [llength [dict get $plan measures]]
} -result {14 1 4 46}

test deck-1.4 {the brackets count the coarse minima above the droop limit and above the evaluated level} -body {
    lassign [and2_deck] plan text folder
    file delete -force $folder
    list [lindex [regexp -inline -line {^let c0_sn = .*$} $text] 0] \
        [lindex [regexp -inline -line {^let c0_t2 = .*$} $text] 0]
} -match glob -result {{let c0_sn = (c0_m0 gt 1.62) + *(c0_m13 gt 1.62)} {let c0_t2 = -5e-11 + c0_tn * 6e-11}}

test deck-1.5 {the fine transient moves the sources and the deck ends} -body {
    lassign [and2_deck] plan text folder
    file delete -force $folder
    set lines [split [string trimright $text] \n]
    list [llength [lsearch -all -regexp $lines {^alter @vin_(clk|a|b)\[pwl\] = \[ 0 0 .* \]$}]] \
        [llength [lsearch -all -regexp $lines {^tran }]] [lrange $lines end-3 end]
} -result {3 2 {{echo deck done} quit .endc .end}}

test deck-1.6 {the input under test falls at its offset from CLK rising} -body {
    set definition $and2
    set cases [constraints::cases $definition]
    set timeline [constraints::timeline $definition $cases {{0 0.03} {1 {}}} -0.03 0.51]
    lassign [lindex [dict get $timeline windows] 0] rise fall
    lassign [lindex [dict get $timeline windows] 1] rise_ref fall_ref
    list [format %.6g [expr {[lindex [dict get $timeline edges A] 1 0] - $rise}]] \
        [expr {[lindex [dict get $timeline edges B] end 0] == $fall_ref}] \
        [llength [dict get $timeline edges B]]
} -result {0.03 1 4}

test deck-1.7 {every xor3 state in the coarse timeline is legal at each edge} -body {
    set definition [cells::definition xor3]
    set cases [constraints::cases $definition]
    set blocks {}
    for {set number 0} {$number < [llength $cases]} {incr number} {
        lappend blocks [list $number 0.1] [list $number {}]
    }
    set timeline [constraints::timeline $definition $cases $blocks -0.03 0.51]
    set events {}
    foreach pin [dict get $definition inputs] {
        foreach edge [dict get $timeline edges $pin] {
            lappend events [list [lindex $edge 0] $pin [lindex $edge 1]]
        }
    }
    set state [dict create]
    foreach pin [dict get $definition inputs] {
        dict set state $pin 0
    }
    set bad {}
    foreach event [lsort -real -index 0 $events] {
        lassign $event time pin value
        dict set state $pin $value
        if {![cells::legal $definition $state]} {
            lappend bad $time
        }
    }
    set bad
} -result {}

test deck-1.8 {a netlist without one of the cell's ports fails} -setup {
    set folder [scratch]
} -body {
    constraints::write dom_and2_x1 $and2 x1 $corner [case stand_in.spice] $models [file join $folder x.sp]
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {dom_and2_x1: port B is not on the subcircuit in */stand_in.spice}

# VALUES
test values-1.1 {setup and hold of dom_and2_x1 at tt from its log} -body {
    and2_values constraint_good.out
} -result {A -38.0 25.7 B -23.6 17.6}

test values-1.2 {a droop past the limit at every measured offset fails} -body {
    and2_values constraint_first.out
} -returnCodes error -result {dom_and2_x1 at tt_025C_1v80, input A to Y: the droop of 10.0 % of VDD is already reached at the first offset, -0.07 ns}

test values-1.8 {a crossing just below the coarse grid is taken from the fine points} -body {
    and2_values constraint_inside.out
} -result {A 59.3 25.7 B -23.6 17.6}

test values-1.3 {a node that still evaluates at the last offset fails} -body {
    and2_values constraint_uncrossed.out
} -returnCodes error -result {dom_and2_x1 at tt_025C_1v80, input B to Y: the node at 10.0 % of VDD is not reached at the last offset, 0.79 ns}

test values-1.4 {minima that cross the limit twice near the crossing fail} -body {
    and2_values constraint_twice.out
} -returnCodes error -match glob -result {dom_and2_x1 at tt_025C_1v80, input A to Y: the droop of 10.0 % of VDD is crossed more than once near *}

test values-1.5 {a missing measure fails} -body {
    and2_values constraint_missing.out
} -returnCodes error -match glob -result {*no value for c1_m4 *}

test values-1.6 {a garbled line fails} -body {
    and2_values constraint_garbled.out
} -returnCodes error -match glob -result {*c0_f1 is not a number: '1.41x'}

test values-1.7 {fine offsets that the coarse minima do not give fail} -body {
    and2_values constraint_offset.out
} -returnCodes error -result {dom_and2_x1 at tt_025C_1v80, input A to Y: fine offset s1 is 0.11 ns where the coarse minima give 0.05 ns}

# WORST
set worse {input A output Y state {A 1 B 0} setup -0.02 hold -0.05 reference 0.1}
set better {input A output Y state {A 1 B 1} setup -0.04 hold -0.03 reference 0.1}

test worst-1.1 {the greatest setup and hold are taken from either case, in either order} -body {
    list [constraints::worst [list $worse $better]] [constraints::worst [list $better $worse]]
} -result [lrepeat 2 {A {setup -0.02 setup_case {input A output Y state {A 1 B 0}} hold -0.03 hold_case {input A output Y state {A 1 B 1}}}}]

test worst-1.2 {each input keeps its own worst} -body {
    dict keys [constraints::worst [list $worse [dict replace $better input B]]]
} -result {A B}

# LIBERTY
test liberty-1.1 {the groups of one pin} -body {
    constraints::liberty {setup -0.0374 hold -0.0808}
} -result {            timing () {
                related_pin : CLK;
                timing_type : setup_rising;
                fall_constraint (scalar) {
                    values ("-0.0374");
                }
            }
            timing () {
                related_pin : CLK;
                timing_type : hold_falling;
                fall_constraint (scalar) {
                    values ("-0.0808");
                }
            }}

test liberty-1.2 {a value that is not a number fails} -body {
    constraints::liberty {setup -0.0374 hold nan}
} -returnCodes error -result {hold_falling: not a number: 'nan'}

cleanupTests
