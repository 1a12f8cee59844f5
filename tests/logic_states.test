package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests logic_states.tcl]
set cases [file join $root tests cases]
set script [file join $root tests logic_states.tcl]

proc scratch {} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        logic-states-[pid]-[clock microseconds]]
    file mkdir $folder
    return $folder
}

proc read_text {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# A copy of a case deck edited by string replacements, each of which must
# find its text
proc edited {source edits} {
    set text [read_text [file join $::cases $source]]
    foreach {old new} $edits {
        if {[string first $old $text] < 0} {
            error "$source has no '$old' to replace"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join [scratch] $source]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# Exit code and output of the command
proc command {deck function} {
    set code [catch {exec tclsh $::script $deck $function 2>@1} output options]
    if {$code} {
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $code $output]
}

# STATES
test states-1.1 {a deck that holds every legal xor3 state in evaluate misses none} -body {
    set held [logic_states::driven [file join $cases logic_xor3_all.sp] xor3]
    list [llength [logic_states::legal xor3]] [lsort [dict keys $held]] \
        [logic_states::missing [file join $cases logic_xor3_all.sp] xor3]
} -result {27 {000 001 00x 010 011 01x 0x0 0x1 0xx 100 101 10x 110 111 11x 1x0 1x1 1xx x00 x01 x0x x10 x11 x1x xx0 xx1 xxx} {}}

test states-1.2 {each state is held for the CLK high time less the edges} -body {
    set held [logic_states::driven [file join $cases logic_xor3_all.sp] xor3]
    lsort -unique [lmap label [dict keys $held] {format %.3f [expr {1e9 * [dict get $held $label]}]}]
} -result 1.417

test states-1.3 {a deck that leaves out 110 is found missing it} -body {
    logic_states::missing [file join $cases logic_xor3_no_110.sp] xor3
} -result 110

test states-1.4 {the command lists the held states and exits 1 on a missing one} -body {
    lassign [command [file join $cases logic_xor3_no_110.sp] xor3] code output
    list $code [llength [regexp -all -inline -line {^\S+\s+[0-9.]+ ns$} $output]] \
        [lrange [split [string trim $output] \n] end-1 end]
} -result {1 26 {{27 legal states, 26 held in evaluate} {not held: 110}}}

test states-1.5 {the command exits 0 when every state is held} -body {
    lindex [command [file join $cases logic_xor3_all.sp] xor3] 0
} -result 0

test states-1.6 {a state held only after the stop time is not driven} -body {
    logic_states::missing [edited logic_xor3_all.sp {{tran 3.33333e-11 1.08e-07} {tran 3.33333e-11 1.05e-07}}] xor3
} -result xxx

test states-1.7 {a pin held between the rails is no state} -body {
    set path [edited logic_xor3_all.sp {{vc c 0 pwl(0 0 4.5e-09 0 4.5833333e-09 1.8 8.5e-09 1.8} {vc c 0 pwl(0 0 4.5e-09 0 4.5833333e-09 0.9 8.5e-09 0.9}}]
    logic_states::missing $path xor3
} -result 001

test states-1.8 {both rails of a pair high in evaluate is listed as illegal} -body {
    set path [edited logic_xor3_all.sp {{va a 0 pwl(0 0 3.65e-08 0} {va a 0 pwl(0 1.8 3.65e-08 1.8}}]
    set held [logic_states::driven $path xor3]
    list [lsort [lsearch -all -inline [dict keys $held] *illegal*]] [logic_states::missing $path xor3]
} -result {{{100 (illegal)} {101 (illegal)} {10x (illegal)} {110 (illegal)} {111 (illegal)} {11x (illegal)} {1x0 (illegal)} {1x1 (illegal)} {1xx (illegal)}} {000 001 00x 010 011 01x 0x0 0x1 0xx}}

test states-1.9 {a single-rail function has its own legal states} -body {
    logic_states::legal and2
} -result {00 01 10 11}

# GARBLED DECKS
test garbled-1.1 {a PWL that lost a value fails} -body {
    logic_states::driven [file join $cases logic_garbled.sp] xor3
} -returnCodes error -match glob -result {*logic_garbled.sp: the PWL of clk has 11 entries, not pairs of time and value}

test garbled-1.2 {the command exits 2 on a garbled deck} -body {
    command [file join $cases logic_garbled.sp] xor3
} -match glob -result {2 {logic_states: *the PWL of clk has 11 entries*}}

test garbled-1.3 {a value that is not a number fails} -body {
    logic_states::driven [edited logic_xor3_all.sp {{3.65833333e-08 1.8 7.25e-08 1.8} {3.65833333e-08 1.8 7.25e-08 l.8}}] xor3
} -returnCodes error -match glob -result {*: PWL of a: 'l.8' is not a number}

test garbled-1.4 {a PWL that is never closed fails} -body {
    logic_states::driven [edited logic_xor3_all.sp {{+ 3.65833333e-08 0 1000 0)} {+ 3.65833333e-08 0 1000 0}}] xor3
} -returnCodes error -match glob -result {*: the PWL of a_n is not closed}

test garbled-1.5 {a PWL that goes back in time fails} -body {
    logic_states::driven [edited logic_xor3_all.sp {{va a 0 pwl(0 0 3.65e-08 0} {va a 0 pwl(0 0 3.65e-07 0}}] xor3
} -returnCodes error -match glob -result {*: the PWL of a goes back in time at 3.65833333e-08 s}

test garbled-1.6 {an input with no source fails} -body {
    logic_states::driven [edited logic_xor3_all.sp {{vb_n b_n 0 pwl} {vb_n b_x 0 pwl}}] xor3
} -returnCodes error -match glob -result {*: no PWL source drives B_N}

test garbled-1.7 {a deck with no transient fails} -body {
    logic_states::driven [edited logic_xor3_all.sp {{tran 3.33333e-11} {op * 3.33333e-11}}] xor3
} -returnCodes error -match glob -result {*: no tran statement}

test garbled-1.8 {a deck with no supply parameter fails} -body {
    logic_states::driven [edited logic_xor3_all.sp {{.param vdd=1.8} {.param supply=1.8}}] xor3
} -returnCodes error -match glob -result {*: no .param vdd}

test garbled-1.9 {an input driven twice fails} -body {
    logic_states::driven [edited logic_xor3_all.sp {{vpull0_y pull0_y 0} {vpull0_y a 0}}] xor3
} -returnCodes error -match glob -result {*: a is driven twice}

test garbled-1.10 {a missing deck fails} -body {
    logic_states::driven [file join [scratch] none.sp] xor3
} -returnCodes error -match glob -result {no deck */none.sp}

test labels-1.1 {every legal xor3 label reads back from its pin levels} -body {
    set definition [cells::definition xor3]
    set wrong {}
    foreach label [logic_states::legal xor3] {
        set back [logic_states::label $definition [logic_states::state $definition $label]]
        if {$back ne $label} {
            lappend wrong "$label -> $back"
        }
    }
    list [llength [logic_states::legal xor3]] $wrong
} -result {27 {}}

cleanupTests
