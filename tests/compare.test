package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char compare.tcl]
set base [file join $root tests cases compare_base.lib]

proc scratch {} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        compare-[pid]-[clock microseconds]]
    file mkdir $folder
    return $folder
}

# The base library with its placeholders filled, written to a scratch file
set defaults {WIDTH_0 0.15 ENERGY_0 0.01 DELAY_0 0.5 DELAY_1 0.05 SLEW_0 0.1}
proc variant {values {edit {}}} {
    set in [open $::base]
    set text [read $in]
    close $in
    set text [string map [dict merge $::defaults $values] $text]
    if {[llength $edit]} {
        set text [string map $edit $text]
    }
    set path [file join [scratch] variant.lib]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

proc worst {old new kind} {
    lassign [dict get [compare::cells $old $new cell_a] $kind] score key a b
    return [list [format %.3f $score] [lindex $key end] $a $b]
}

# LIMITS
test limits-1.1 {equal libraries differ by nothing} -body {
    set path [variant {}]
    lmap {kind entry} [compare::cells $path $path cell_a] {list $kind [lindex $entry 0]}
} -result {{added {}} {width 0.0} {delay 0.0} {slew 0.0} {energy 0.0} {energy_pj 0.0}}

test limits-1.2 {a delay just past 1 % where that is looser than 1 ps misses} -body {
    worst [variant {}] [variant {DELAY_0 0.5055}] delay
} -result {1.100 cell_rise 0.5 0.5055}

test limits-1.3 {a delay just inside 1 % passes} -body {
    worst [variant {}] [variant {DELAY_0 0.50495}] delay
} -result {0.990 cell_rise 0.5 0.50495}

test limits-1.4 {a short delay just past 1 ps where that is looser than 1 % misses} -body {
    worst [variant {}] [variant {DELAY_1 0.05101}] delay
} -result {1.010 cell_rise 0.05 0.05101}

test limits-1.5 {a short delay just inside 1 ps passes} -body {
    worst [variant {}] [variant {DELAY_1 0.05099}] delay
} -result {0.990 cell_rise 0.05 0.05099}

test limits-1.6 {an energy just past 2 % misses and one just inside passes} -body {
    list [worst [variant {}] [variant {ENERGY_0 0.01021}] energy] [worst [variant {}] [variant {ENERGY_0 0.01019}] energy]
} -result {{1.050 rise_power 0.01 0.01021} {0.950 rise_power 0.01 0.01019}}

test limits-1.7 {a pulse width and a slew are held to the time limit} -body {
    list [worst [variant {}] [variant {WIDTH_0 0.152}] width] [worst [variant {}] [variant {SLEW_0 0.1012}] slew]
} -result {{1.333 rise_constraint 0.15 0.152} {1.200 rise_transition 0.1 0.1012}}

# WORST
test worst-1.1 {the larger of two delay differences is taken, in either order of the tables} -body {
    set old [variant {}]
    set new [variant {DELAY_0 0.503 DELAY_1 0.0515}]
    list [worst $old $new delay] [worst $new $old delay]
} -result {{1.500 cell_rise 0.05 0.0515} {1.500 cell_rise 0.0515 0.05}}

test worst-1.2 {the larger difference wins whichever entry comes first} -body {
    set old [variant {}]
    list [worst $old [variant {DELAY_0 0.51 DELAY_1 0.0505}] delay] [worst $old [variant {DELAY_0 0.502 DELAY_1 0.052}] delay]
} -result {{2.000 cell_rise 0.5 0.51} {2.000 cell_rise 0.05 0.052}}

test worst-1.3 {the largest energy difference in pJ is kept beside the relative one} -body {
    lassign [dict get [compare::cells [variant {}] [variant {ENERGY_0 0.0102}] cell_a] energy_pj] difference key
    list [format %.4f $difference] [lindex $key end]
} -result {0.0002 rise_power}

# AXES
test axes-1.1 {tables with different axes are compared at the points they share} -body {
    set coarse [variant {DELAY_0 0.9 DELAY_1 0.0515} {{index_2 ("0.001, 0.01")} {index_2 ("0.002, 0.01")}}]
    worst [variant {}] $coarse delay
} -result {1.500 cell_rise 0.05 0.0515}

test axes-1.2 {tables that share no point fail} -body {
    compare::cells [variant {}] [variant {} {{index_2 ("0.001, 0.01")} {index_2 ("0.002, 0.02")}}] cell_a
} -returnCodes error -match glob -result {cell cell_a * the two tables share no index point}

# FAULTS
test fault-1.1 {a table missing from the new library fails} -body {
    compare::cells [variant {}] [variant {} {{rise_transition (delay_1x2)} {fall_transition (delay_1x2)}}] cell_a
} -returnCodes error -match glob -result {*cell cell_a has no Y timing CLK*rise_transition table}

test fault-1.2 {a table that only the new library holds is listed and not compared} -body {
    set extra [list "rise_transition (delay_1x2) \{" \
        "fall_transition (delay_1x2) \{ values (\"0.1, 0.2\"); \}\n rise_transition (delay_1x2) \{"]
    dict get [compare::cells [variant {}] [variant {} $extra] cell_a] added
} -result {{cell_a Y timing CLK {} fall_transition}}

test fault-1.7 {an edge arc is compared with a combinational arc of the same table} -body {
    worst [variant {} {rising_edge combinational}] [variant {DELAY_1 0.052}] delay
} -result {2.000 cell_rise 0.05 0.052}

test fault-1.3 {a missing cell fails} -body {
    compare::cells [variant {}] [variant {}] cell_b
} -returnCodes error -match glob -result {*no cell cell_b}

test fault-1.4 {a garbled entry fails} -body {
    compare::cells [variant {}] [variant {DELAY_0 0.5x}] cell_a
} -returnCodes error -match glob -result {*non-numeric entry '0.5x'}

test fault-1.5 {a missing file fails} -body {
    compare::cells [variant {}] [file join [scratch] none.lib] cell_a
} -returnCodes error -match glob -result {*none.lib*}

test fault-1.6 {a command line with fewer than one cell fails} -body {
    compare::main [list [variant {}] [variant {}]]
} -returnCodes error -result {usage: compare.tcl OLD.lib NEW.lib CELL ...}

cleanupTests
