package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches switch.tcl]
source [file join $root gen cells.tcl]
source [file join $root char char.tcl]
source [file join $root char corners.tcl]
set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

proc scratch {} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        switch-[pid]-[clock microseconds]]
    file mkdir $folder
    return $folder
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A run log with the step bounces set as given
proc log_with {wait sleep bypass} {
    set text [slurp [case switch_good.out]]
    regsub {bounce_wait_mv = \S+} $text "bounce_wait_mv = $wait" text
    regsub {bounce_sleep_mv = \S+} $text "bounce_sleep_mv = $sleep" text
    regsub {bounce_bypass_mv = \S+} $text "bounce_bypass_mv = $bypass" text
    return $text
}

# PARSER
test parse-1.1 {a full run log gives every figure once, ngspice's own lines left out} -body {
    set figures [switch_bench::parse [slurp [case switch_good.out]]]
    list [dict size $figures] [dict get $figures leak_ratio_pct] [dict get $figures active_vgnd_v] \
        [dict get $figures wake_time_ns]
} -result {10 1.77654 0.217368 41.5487}

test parse-1.2 {a missing figure fails} -body {
    switch_bench::parse [slurp [case switch_missing.out]]
} -returnCodes error -result {figure wake_time_ns missing}

test parse-1.3 {a figure printed twice fails} -body {
    switch_bench::parse [slurp [case switch_doubled.out]]
} -returnCodes error -result {figure bounce_sleep_mv printed twice}

test parse-1.4 {a value that is not a number fails} -body {
    switch_bench::parse [slurp [case switch_garbled.out]]
} -returnCodes error -result {garbled figure line "wake_time_ns = unfinished"}

test parse-1.5 {a figure line run together by echo fails} -body {
    switch_bench::parse [slurp [case switch_joined.out]]
} -returnCodes error -result {garbled figure line "active_vgnd_v=0.217368"}

test parse-1.6 {nan is not a number} -body {
    switch_bench::parse [string map {{leak_ratio_pct = 1.77654} {leak_ratio_pct = nan}} \
        [slurp [case switch_good.out]]]
} -returnCodes error -result {garbled figure line "leak_ratio_pct = nan"}

# BOUNCE PICK
test pick-1.1 {the WAIT step is picked when it is largest} -body {
    switch_bench::worst_bounce [switch_bench::parse [log_with 31.5 12.25 8.5]]
} -result {bounce_wait_mv 31.5}

test pick-1.2 {the SLEEP_N step is picked over a WAIT step second and a BYPASS step last} -body {
    switch_bench::worst_bounce [switch_bench::parse [log_with 20.5 27.25 3.5]]
} -result {bounce_sleep_mv 27.25}

test pick-1.3 {steps compare as numbers, so 1.1e+01 beats 10.0 and 9.875} -body {
    switch_bench::worst_bounce [switch_bench::parse [log_with 9.875 10.0 1.1e+01]]
} -result {bounce_bypass_mv 1.1e+01}

# POST SCRIPT
test post-1.1 {the post script prints the largest step bounce} -body {
    set dir [scratch]
    file copy -force [case switch_good.out] [file join $dir run.log]
    set env(SIGNOFF_DIR) $dir
    exec tclsh [file join $root benches switch.tcl]
} -cleanup {
    unset env(SIGNOFF_DIR)
    file delete -force $dir
} -result {bounce_mv = 26.4547}

test post-1.2 {the post script exits non-zero on a missing figure} -body {
    set dir [scratch]
    file copy -force [case switch_missing.out] [file join $dir run.log]
    set env(SIGNOFF_DIR) $dir
    list [catch {exec tclsh [file join $root benches switch.tcl]} message] $message
} -cleanup {
    unset env(SIGNOFF_DIR)
    file delete -force $dir
} -result {1 {switch post: figure wake_time_ns missing}}

test post-1.3 {the post script exits non-zero without a run log} -body {
    set dir [scratch]
    set env(SIGNOFF_DIR) $dir
    catch {exec tclsh [file join $root benches switch.tcl]}
} -cleanup {
    unset env(SIGNOFF_DIR)
    file delete -force $dir
} -result 1

# SIMULATIONS
# Both decks run on the extracted netlists at the typical corner. A missing
# netlist fails the test.
cells::load [file join $root library.tcl]
set switch_cell [lindex [dict keys $cells::footers] 0]

# The FET models of the typical section of the kit's combined library, as
# the characteriser loads them, and the corner's temperature and supply
# from the locked limits file
proc header {} {
    foreach corner [corners::read [file join $::root signoff domino.limits.toml]] {
        if {[dict get $corner name] eq "tt_025C_1v80"} {
            return "[join [char::model_lines tt] \n]\n.temp [dict get $corner temp]\n.param vdd=[dict get $corner vdd]\n"
        }
    }
    error "no corner tt_025C_1v80 in the limits file"
}

proc simulate {deck} {
    set netlists {}
    foreach cell [list dom_maj3_x1 dom_xor3_dr_x1 $::switch_cell] {
        set path [file join $::root build extracted $cell.spice]
        if {![file isfile $path]} {
            error "no extracted netlist $path"
        }
        lappend netlists $path
    }
    set dir [scratch]
    set lines [split [string map [list SWITCH_CELL $::switch_cell] [slurp [case $deck]]] "\n"]
    set text "[lindex $lines 0]\n[header]"
    foreach path $netlists {
        append text ".include $path\n"
    }
    append text [join [lrange $lines 1 end] "\n"]
    set channel [open [file join $dir deck.sp] w]
    puts $channel $text
    close $channel
    set code [catch {exec sh -c "cd $dir && OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2> run.err"} message]
    set log [slurp [file join $dir run.log]]
    set messages [slurp [file join $dir run.err]]
    if {$code || [regexp -nocase {error} "$log\n$messages"]} {
        error "ngspice failed in $dir: $message"
    }
    return $dir
}

proc echoed {log name} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
        error "no value of $name"
    }
    return $value
}

# Columns of a wrdata file, as a list of time and value lists
proc columns {path} {
    set times {}
    set values {}
    foreach line [split [string trim [slurp $path]] "\n"] {
        set row {}
        foreach {time value} $line {
            lappend row $value
        }
        lappend times [lindex $line 0]
        lappend values $row
    }
    return [list $times $values]
}

# The first peak of the SLEEP_N step comes about 0.1 ns after the 100 ps edge
# starts, a ninth of the pin model's 0.89 ns LC period. The charge that the
# switch delivers to the chip ground up to that instant, less what the
# inductor has carried off, therefore sits on the 2 pF, and the peak is that
# charge over 2 pF. The cells' VNB and the output loads add about a tenth to the
# node's capacitance, within the 25 % allowed, and a factor of 2 either way
# falls outside it. Most of that charge is the gate charge that the SLEEP_N
# edge drives through N1 into the chip ground. VGND_V discharges through N1 and
# the diode over nanoseconds, slowly against the LC period, so the charge that
# it has given up by the peak accounts for under a quarter of it.
test hand-1.1 {the first SLEEP_N peak is the charge into the chip ground over 2 pF} -setup {
    unset -nocomplain dir
} -body {
    set dir [simulate switch_peak.sp]
    lassign [columns [file join $dir peak.txt]] times values
    set start 15e-9
    set end [expr {$start + 0.3e-9}]

    # Peak and its sample
    set peak 0.0
    set peak_index -1
    for {set index 0} {$index < [llength $times]} {incr index} {
        set time [lindex $times $index]
        if {$time < $start || $time > $end} {
            continue
        }
        set ground [lindex $values $index 0]
        if {abs($ground) > abs($peak)} {
            set peak $ground
            set peak_index $index
        }
    }

    # Trapezoidal charges from the start of the edge to the peak
    set switch 0.0
    set inductor 0.0
    set virtual 0.0
    for {set index 1} {$index <= $peak_index} {incr index} {
        set previous [expr {$index - 1}]
        if {[lindex $times $previous] < $start} {
            continue
        }
        set step [expr {[lindex $times $index] - [lindex $times $previous]}]
        foreach {name column} {switch 1 inductor 2 virtual 3} {
            set average [expr {([lindex $values $index $column] + [lindex $values $previous $column]) / 2.0}]
            set $name [expr {[set $name] + $average * $step}]
        }
    }
    set predicted [expr {($switch - $inductor) / 2e-12}]
    set ratio [expr {$peak / $predicted}]
    set virtual_ratio [expr {$virtual / 2e-12 / $peak}]
    list [expr {$ratio > 0.75 && $ratio < 1.25}] [expr {abs($virtual_ratio) < 0.25}] \
        [format {peak %.1f mV, predicted %.1f mV, from VGND_V alone %.1f mV} \
            [expr {$peak * 1e3}] [expr {$predicted * 1e3}] [expr {$virtual / 2e-12 * 1e3}]]
} -cleanup {
    if {[info exists dir]} {
        file delete -force $dir
    }
} -match glob -result {1 1 *}

# The transient starts with VGND_V 0.25 V below its sleep level and lets it
# float up for 2 ms. Its end current must meet the operating point's within
# 20 %, which a factor of 2 would not.
test standby-1.1 {the sleep current of the operating point is the end of a long transient} -setup {
    unset -nocomplain dir
} -body {
    set dir [simulate switch_standby.sp]
    set log [slurp [file join $dir run.log]]
    set op [echoed $log op_current_na]
    set end [echoed $log end_current_na]
    set start_level [echoed $log start_vgnd_v]
    set op_level [echoed $log op_vgnd_v]
    list [expr {abs($end / $op - 1) < 0.2}] [expr {$op_level - $start_level > 0.2}] \
        [format {operating point %.4g nA, transient end %.4g nA} $op $end]
} -cleanup {
    if {[info exists dir]} {
        file delete -force $dir
    }
} -match glob -result {1 1 *}

cleanupTests
