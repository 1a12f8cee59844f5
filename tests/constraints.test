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

test deck-1.3 {each case has a probe and a reference in the first round, a probe for each crossing in every later round and two fine points for each crossing} -body {
    lassign [and2_deck] plan text folder
    file delete -force $folder
    list [regexp -all -line {^meas tran c0_m1 min v\(x0\.dynamic\)} $text] \
        [regexp -all -line {^meas tran c1_ref trig v\(in_clk\) val=0.9 rise=1 .* targ v\(x0\.dynamic\) val=0.18 fall=1} $text] \
        [lsort [regexp -all -inline -line {c1_[st]m\d+} [join [regexp -all -inline -line {^meas tran \S+} $text] \n]]] \
        [llength [regexp -all -inline -line {^meas tran c1_f\d+ min} $text]] \
        [llength [dict get $plan measures]]
} -result {1 1 {c1_sm2 c1_sm3 c1_sm4 c1_tm2 c1_tm3 c1_tm4} 4 44}

test deck-1.4 {both bisections of a case start from the ends past the grid and its middle, and the brackets take their upper ends} -body {
    lassign [and2_deck] plan text folder
    file delete -force $folder
    list [lsearch -all -inline -regexp [split $text \n] {^let c0_t(lo|hi|i1) = -?\d+$}] \
        [lindex [regexp -inline -line {^let c0_sn = .*$} $text] 0] \
        [lindex [regexp -inline -line {^let c0_t2 = .*$} $text] 0]
} -result {{{let c0_tlo = -1} {let c0_thi = 14} {let c0_ti1 = 6}} {let c0_sn = c0_shi} {let c0_t2 = -5e-11 + c0_tn * 6e-11}}

test deck-1.5 {each later round and the fine transient move the sources, and the deck ends} -body {
    lassign [and2_deck] plan text folder
    file delete -force $folder
    set lines [split [string trimright $text] \n]
    list [llength [lsearch -all -regexp $lines {^alter @vin_(clk|a|b)\[pwl\] = \[ 0 0 .* \]$}]] \
        [llength [lsearch -all -regexp $lines {^tran }]] [lrange $lines end-3 end]
} -result {12 5 {{echo deck done} quit .endc .end}}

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

test deck-1.9 {a probe of a later round falls at the offset that the control block sets} -body {
    set definition $and2
    set cases [constraints::cases $definition]
    set timeline [constraints::timeline $definition $cases {{0 c0_so2} {0 c0_to2}} -0.03 0.75]
    set lines {}
    set points [constraints::points [dict get $timeline edges A] 1.8 lines]
    list $lines [lrange $points 6 9]
} -result {{{let e0 = c0_so2 + 1.21649e-09} {let e1 = c0_so2 + 1.42062e-09} {let e2 = c0_to2 + 3.88711e-09} {let e3 = c0_to2 + 4.09123e-09}} {{$&e0} 1.8 {$&e1} 0.0}}

# BISECTION
test probe-1.1 {an open interval is probed at its middle, rounding down, and a closed one at the end that the grid holds} -body {
    lmap interval {{-1 14} {-1 6} {6 14} {-1 2} {12 14} {-1 0} {13 14} {4 5}} {constraints::probe {*}$interval}
} -result {6 2 10 0 13 0 13 4}

test rounds-1.1 {four rounds close a grid of 15 offsets but not one of 16} -body {
    list [constraints::check_rounds 15 4] [catch {constraints::check_rounds 16 4} message] $message
} -result {{} 1 {4 rounds of bisection do not close a grid of 16 offsets}}

test rounds-1.2 {a round count that is not a whole number fails} -body {
    constraints::check_rounds 14 4.5
} -returnCodes error -result {the bisection needs a whole number of rounds, not '4.5'}

test rounds-1.3 {an empty grid fails} -body {
    constraints::check_rounds {} 4
} -returnCodes error -result {the coarse grid needs a whole number of offsets, not ''}

test rounds-1.4 {the deck writer refuses a grid that its rounds do not close} -setup {
    set folder [scratch]
    set saved $constraints::count
    set constraints::count 16
} -body {
    constraints::write dom_and2_x1 $and2 x1 $corner [case constraint_cell.spice] $models [file join $folder x.sp]
} -cleanup {
    set constraints::count $saved
    file delete -force $folder
} -returnCodes error -result {4 rounds of bisection do not close a grid of 16 offsets}

# The control lines of the deck, run in ngspice on minima that cross the level
# just before each grid index in turn and the ends past the grid, carried
# through variables between rounds as across transients, against the reader's
# own bisection
test bisect-1.1 {ngspice's bisection closes on the same offsets as the reader's for every crossing} -setup {
    set folder [scratch]
} -body {
    set offsets [constraints::offsets]
    set count [llength $offsets]
    set rounds $constraints::rounds
    set lines {{bisection of the control block} {r1 a 0 1k} .control}
    set expected {}
    for {set crossing 0} {$crossing <= $count} {incr crossing} {
        set name c${crossing}_s
        set middle [constraints::probe -1 $count]
        lappend lines "let ${name}lo = -1" "let ${name}hi = $count" "let ${name}i1 = $middle" \
            "let ${name}m1 = [expr {$middle < $crossing ? 1.8 : 0.0}]"
        lappend lines {*}[constraints::narrow $name 1 ${name}m1 0.9 1]
        set low [expr {$middle < $crossing ? $middle : -1}]
        set high [expr {$middle < $crossing ? $count : $middle}]
        for {set round 2} {$round <= $rounds} {incr round} {
            set index [constraints::probe $low $high]
            lappend expected ${name}o$round [format %.6g [expr {[lindex $offsets $index] * 1e-9}]]
            lappend lines {*}[constraints::bisect $name $round [lindex $offsets 0] $constraints::step]
            lappend lines "let ${name}m$round = 1.8 * (${name}i$round lt $crossing)"
            lassign [constraints::carry $name $round] kept restored
            lappend lines {*}$kept {*}$restored
            lappend lines {*}[constraints::narrow $name $round ${name}m$round 0.9 ${name}open]
            if {$high - $low > 1} {
                if {$index < $crossing} {
                    set low $index
                } else {
                    set high $index
                }
            }
        }
        lappend lines "print ${name}hi"
        lappend expected ${name}hi $crossing
    }
    lappend lines {echo deck done} quit .endc .end
    set out [open [file join $folder bisect.sp] w]
    puts $out [join $lines \n]
    close $out
    set out [open [file join $folder .spiceinit] w]
    puts $out "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $out
    exec sh -c "cd [list $folder] && ngspice -b bisect.sp > bisect.log 2> bisect.err"
    set values [results::parse [file join $folder bisect.log] [dict keys $expected] [file join $folder bisect.err]]
    set misses {}
    dict for {name value} $expected {
        if {abs([dict get $values $name] - $value) > 1e-15} {
            lappend misses $name [dict get $values $name] $value
        }
    }
    list [dict size $expected] $misses
} -cleanup {
    file delete -force $folder
} -result {60 {}}

# VALUES
test values-1.1 {setup and hold of dom_and2_x1 at tt from its log} -body {
    and2_values constraint_good.out
} -result {A -40.0 23.8 B -25.7 19.9}

test values-1.2 {a droop past the limit at every measured offset fails} -body {
    and2_values constraint_first.out
} -returnCodes error -result {dom_and2_x1 at tt_025C_1v80, input A to Y: the droop of 10.0 % of VDD is already reached at the first offset, -0.07 ns}

test values-1.8 {a crossing just below the coarse grid is taken from the fine points} -body {
    and2_values constraint_inside.out
} -result {A 63.6 23.8 B -25.7 19.9}

test values-1.3 {a node that still evaluates at the last offset fails} -body {
    and2_values constraint_uncrossed.out
} -returnCodes error -result {dom_and2_x1 at tt_025C_1v80, input B to Y: the node at 10.0 % of VDD is not reached at the last offset, 0.79 ns}

test values-1.4 {minima that cross the limit twice near the crossing fail} -body {
    and2_values constraint_twice.out
} -returnCodes error -match glob -result {dom_and2_x1 at tt_025C_1v80, input A to Y: the droop of 10.0 % of VDD is crossed more than once near *}

test values-1.5 {a missing measure fails} -body {
    and2_values constraint_missing.out
} -returnCodes error -match glob -result {*no value for c1_tm3 *}

test values-1.6 {a garbled line fails} -body {
    and2_values constraint_garbled.out
} -returnCodes error -match glob -result {*c0_f1 is not a number: '1.41x'}

test values-1.7 {fine offsets that the coarse minima do not give fail} -body {
    and2_values constraint_offset.out
} -returnCodes error -result {dom_and2_x1 at tt_025C_1v80, input A to Y: fine offset s1 is 0.11 ns where the coarse minima give 0.05 ns}

test values-1.9 {a probe that the bisection of the minima before it does not give fails} -body {
    and2_values constraint_probe.out
} -returnCodes error -result {dom_and2_x1 at tt_025C_1v80, input A to Y: probe s3 is at 0.03 ns where the bisection gives -0.03 ns}

test values-1.10 {a missing probe offset fails} -body {
    and2_values constraint_probe_missing.out
} -returnCodes error -match glob -result {*no value for c1_so4 *}

test values-1.11 {a garbled probe offset fails} -body {
    and2_values constraint_probe_garbled.out
} -returnCodes error -match glob -result {*c0_to2 is not a number: '9.0e-1l'}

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
