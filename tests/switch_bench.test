package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches switch.tcl]
source [file join $root gen template.tcl]
source [file join $root gen footers.tcl]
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

# A run log with the step bounces of one switch set as given
proc log_with {kind values} {
    set text [slurp [case switch_good.out]]
    foreach step [dict get $switch_bench::steps $kind] value $values {
        if {![regsub -line "^${kind}_bounce_${step}_mv = \\S+\$" $text "${kind}_bounce_${step}_mv = $value" text]} {
            error "no ${kind}_bounce_${step}_mv in the case"
        }
    }
    return $text
}

# The good run log with the nth line that matches a pattern replaced
proc good_with {pattern replacement {nth 0}} {
    set lines [split [slurp [case switch_good.out]] \n]
    set found [lsearch -all -regexp $lines $pattern]
    if {[llength $found] <= $nth} {
        error "the case has no line $nth matching $pattern"
    }
    return [join [lreplace $lines [lindex $found $nth] [lindex $found $nth] {*}$replacement] \n]
}

proc run_post {log} {
    set dir [scratch]
    if {$log ne ""} {
        set channel [open [file join $dir run.log] w]
        puts -nonewline $channel $log
        close $channel
    }
    set ::env(SIGNOFF_DIR) $dir
    set code [catch {exec tclsh [file join $::root benches switch.tcl]} message]
    unset ::env(SIGNOFF_DIR)
    file delete -force $dir
    return [list $code $message]
}

# PARSER
test parse-1.1 {a full run log gives every figure of both switches once, ngspice's own lines left out} -body {
    set figures [switch_bench::parse [slurp [case switch_good.out]]]
    list [dict keys $figures] [dict size [dict get $figures trimode]] [dict size [dict get $figures ulp]] \
        [dict get $figures trimode leak_ratio_pct] [dict get $figures ulp leak_ratio_pct] \
        [dict get $figures trimode active_vgnd_v] [dict get $figures ulp active_vgnd_v] \
        [dict get $figures ulp ulp_wake_time_ns]
} -result {{trimode ulp} 10 11 0.116205 0.115809 0.169731 0.173369 41.9995}

test parse-1.2 {a missing figure of the second switch fails} -body {
    switch_bench::parse [slurp [case switch_missing.out]]
} -returnCodes error -result {figure ulp_wake_time_ns of ulp missing}

test parse-1.3 {a figure printed twice fails} -body {
    switch_bench::parse [slurp [case switch_doubled.out]]
} -returnCodes error -result {figure ulp_bounce_sleep_mv of ulp printed twice}

test parse-1.4 {a value that is not a number fails} -body {
    switch_bench::parse [slurp [case switch_garbled.out]]
} -returnCodes error -result {garbled figure line "ulp_wake_time_ns = unfinished"}

test parse-1.5 {a figure line run together by echo fails} -body {
    switch_bench::parse [slurp [case switch_joined.out]]
} -returnCodes error -result {garbled figure line "active_vgnd_v=0.173369"}

test parse-1.6 {nan is not a number} -body {
    switch_bench::parse [good_with {^leak_ratio_pct = } {{leak_ratio_pct = nan}} 1]
} -returnCodes error -result {garbled figure line "leak_ratio_pct = nan"}

test parse-1.7 {a judged figure missing from the second switch's lines fails} -body {
    switch_bench::parse [good_with {^leak_ratio_pct = } {} 1]
} -returnCodes error -result {figure leak_ratio_pct of ulp missing}

test parse-1.8 {a judged figure missing from the first switch's lines fails} -body {
    switch_bench::parse [good_with {^active_vgnd_v = } {} 0]
} -returnCodes error -result {figure active_vgnd_v of trimode missing}

test parse-1.9 {a judged figure printed twice in one switch's lines fails} -body {
    switch_bench::parse [good_with {^active_vgnd_v = } {{active_vgnd_v = 0.1} {active_vgnd_v = 0.2}} 0]
} -returnCodes error -result {figure active_vgnd_v of trimode printed twice}

test parse-1.10 {without the second switch's own lines, its judged figures fall to the first and fail} -body {
    set lines [split [slurp [case switch_good.out]] \n]
    switch_bench::parse [join [lsearch -all -inline -not -regexp $lines {(^switch ulp$)|(^ulp_)}] \n]
} -returnCodes error -result {figure leak_ratio_pct of trimode printed twice}

test parse-1.11 {a log with every line of the second switch gone fails} -body {
    set lines [split [slurp [case switch_good.out]] \n]
    set kept {}
    set kind ""
    foreach line $lines {
        regexp {^switch (\S+)$} $line -> kind
        if {$kind ne "ulp"} {
            lappend kept $line
        }
    }
    switch_bench::parse [join $kept \n]
} -returnCodes error -result {no lines of switch ulp}

test parse-1.12 {a figure of one switch in the lines of the other fails} -body {
    switch_bench::parse [good_with {^trimode_diode_vgnd_v = } {{ulp_diode_vgnd_v = 0.3}}]
} -returnCodes error -result {figure ulp_diode_vgnd_v printed in the lines of trimode}

test parse-1.13 {a figure before the lines of any switch fails} -body {
    switch_bench::parse [good_with {^gmin = } {{gmin = 1E-15} {leak_ratio_pct = 0.1}}]
} -returnCodes error -result {figure leak_ratio_pct printed before the lines of any switch}

test parse-1.14 {the lines of an unknown switch fail} -body {
    switch_bench::parse [good_with {^switch ulp$} {{switch header}}]
} -returnCodes error -result {lines of an unexpected switch "header"}

test parse-1.15 {a run without the bench's gmin fails} -body {
    switch_bench::parse [good_with {^gmin = } {}]
} -returnCodes error -result {figure gmin missing}

test parse-1.16 {a run at the default gmin fails} -body {
    switch_bench::parse [good_with {^gmin = } {{gmin = 1E-12}}]
} -returnCodes error -result {the deck ran at gmin 1E-12, above 1e-15}

test parse-1.17 {a run at a lower gmin passes} -body {
    dict get [switch_bench::parse [good_with {^gmin = } {{gmin = 1E-16}}]] ulp leak_ratio_pct
} -result 0.115809

test parse-1.18 {one switch's run parses for that switch alone, and a run of both does not} -body {
    set lines [split [slurp [case switch_good.out]] \n]
    set kept {}
    set kind ""
    foreach line $lines {
        regexp {^switch (\S+)$} $line -> kind
        if {$kind ne "trimode"} {
            lappend kept $line
        }
    }
    list [dict keys [switch_bench::parse [join $kept \n] ulp]] \
        [catch {switch_bench::parse [slurp [case switch_good.out]] ulp} message] $message
} -result {ulp 1 {lines of an unexpected switch "trimode"}}

# Every figure of each switch, missing, printed twice or not a number, fails
foreach kind {trimode ulp} {
    foreach name [switch_bench::names $kind] {
        set nth [expr {$name in $switch_bench::judged && $kind eq "ulp" ? 1 : 0}]
        set pattern "^$name = "
        test parse-2.$kind.$name.missing "a missing $name of $kind fails" -body {
            switch_bench::parse [good_with $pattern {} $nth]
        } -returnCodes error -result "figure $name of $kind missing"

        test parse-2.$kind.$name.doubled "$name of $kind printed twice fails" -body {
            switch_bench::parse [good_with $pattern [list "$name = 1.0" "$name = 1.0"] $nth]
        } -returnCodes error -result "figure $name of $kind printed twice"

        test parse-2.$kind.$name.nan "$name of $kind as nan fails" -body {
            switch_bench::parse [good_with $pattern [list "$name = nan"] $nth]
        } -returnCodes error -result "garbled figure line \"$name = nan\""
    }
}

# BOUNCE PICK
# Each step of each switch is picked when it is largest, whichever place it
# has among the steps
foreach {kind values expected} {
    trimode {31.5 12.25 8.5}        {trimode_bounce_wait_mv 31.5}
    trimode {20.5 27.25 3.5}        {trimode_bounce_sleep_mv 27.25}
    trimode {2.5 12.25 18.5}        {trimode_bounce_bypass_mv 18.5}
    ulp     {31.5 12.25 8.5 3.0}    {ulp_bounce_wait1_mv 31.5}
    ulp     {12.25 31.5 8.5 3.0}    {ulp_bounce_wait2_mv 31.5}
    ulp     {3.0 12.25 31.5 8.5}    {ulp_bounce_sleep_mv 31.5}
    ulp     {3.0 12.25 8.5 31.5}    {ulp_bounce_bypass_mv 31.5}
} {
    test pick-1.[incr pick] "$expected is picked from $values" -body {
        switch_bench::worst_bounce [switch_bench::parse [log_with $kind $values]] $kind
    } -result $expected
}

test pick-2.1 {steps compare as numbers, so 1.1e+01 beats 10.0 and 9.875} -body {
    switch_bench::worst_bounce [switch_bench::parse [log_with trimode {9.875 10.0 1.1e+01}]] trimode
} -result {trimode_bounce_bypass_mv 1.1e+01}

test pick-2.2 {each switch's pick is its own, the larger bounce on the first switch} -body {
    set text [log_with trimode {2.0 44.0 3.0}]
    set figures [switch_bench::parse $text]
    list [switch_bench::worst_bounce $figures trimode] [switch_bench::worst_bounce $figures ulp]
} -result {{trimode_bounce_sleep_mv 44.0} {ulp_bounce_bypass_mv 21.7899}}

test pick-2.3 {each switch's pick is its own, the larger bounce on the second switch} -body {
    set figures [switch_bench::parse [log_with ulp {1.0 44.0 2.0 3.0}]]
    list [switch_bench::worst_bounce $figures trimode] [switch_bench::worst_bounce $figures ulp]
} -result {{trimode_bounce_bypass_mv 20.1592} {ulp_bounce_wait2_mv 44.0}}

# POST SCRIPT
test post-1.1 {the post script prints the largest step bounce of each switch in its own lines} -body {
    run_post [slurp [case switch_good.out]]
} -result {0 {switch trimode
largest step trimode_bounce_bypass_mv
bounce_mv = 20.1592
switch ulp
largest step ulp_bounce_bypass_mv
bounce_mv = 21.7899}}

test post-1.2 {the post script exits non-zero on a missing figure of the second switch} -body {
    run_post [slurp [case switch_missing.out]]
} -result {1 {switch post: figure ulp_wake_time_ns of ulp missing}}

test post-1.3 {the post script exits non-zero without a run log} -body {
    lindex [run_post ""] 0
} -result 1

test post-1.4 {the post script's output reads back as each switch's bounce} -body {
    switch_bench::parse_post [lindex [run_post [log_with ulp {1.0 44.0 2.0 3.0}]] 1]
} -result {trimode {bounce_mv 20.1592} ulp {bounce_mv 44.0}}

test post-1.5 {a post output without the second switch's bounce fails} -body {
    switch_bench::parse_post "switch trimode\nbounce_mv = 20.2\nswitch ulp\n"
} -returnCodes error -result {figure bounce_mv of ulp missing}

test post-1.6 {a post output with one bounce printed twice fails} -body {
    switch_bench::parse_post "switch trimode\nbounce_mv = 20.2\nbounce_mv = 20.2\nswitch ulp\nbounce_mv = 21.0\n"
} -returnCodes error -result {figure bounce_mv of trimode printed twice}

# SIMULATIONS
# Both decks run on the extracted netlists at the typical corner. A missing
# netlist fails the test.
cells::load [file join $root library.tcl]
set footer_lines $cells::footers
set switch_cell [lindex [dict keys $footer_lines] 0]
set ulp_cell ""
dict for {name params} $footer_lines {
    if {[dict get $params kind] eq "ulp"} {
        set ulp_cell $name
    }
}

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

# A case deck with its header and the extracted netlists, the switch cell
# and any other placeholders filled in. A deck with no switch cell takes no
# netlists.
proc simulate {deck switch_cell {fills {}}} {
    set text [string map [concat [list SWITCH_CELL $switch_cell] $fills] [slurp [case $deck]]]
    set netlists {}
    if {$switch_cell ne ""} {
        foreach cell [list dom_maj3_x1 dom_xor3_dr_x1 $switch_cell] {
            set path [file join $::root build extracted $cell.spice]
            if {![file isfile $path]} {
                error "no extracted netlist $path"
            }
            lappend netlists $path
        }
    }
    set dir [scratch]
    set lines [split $text "\n"]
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
    set dir [simulate switch_peak.sp $switch_cell]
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
# float up for 200 ms. Its end current must meet the operating point's within
# 20 %, which a factor of 2 would not. The sleep current is about 5 pA at tt
# with gmin at 1e-15, so VGND_V floats up a hundred times slower than it did
# at the default gmin, and a 2 ms run ended 23 % above the operating point.
test standby-1.1 {the sleep current of the operating point is the end of a long transient} -setup {
    unset -nocomplain dir
} -body {
    set dir [simulate switch_standby.sp $switch_cell]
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

# The ULP diode's reverse current in the sleep operating point behind the
# cells, summed over P2's fingers in the extracted switch, against the pair
# P2 and N2 alone at the library line's sizes with VMID held at the same
# level. The two must agree within 30 %, so a factor of 2 either way fails.
test reverse-1.1 {the ULP diode's reverse current in the switch is that of its pair alone} -setup {
    unset -nocomplain dir pair_dir
} -body {
    if {$ulp_cell eq ""} {
        error "no ulp footer in library.tcl"
    }
    set netlist [slurp [file join $root build extracted $ulp_cell.spice]]
    set fingers {}
    foreach {line name} [regexp -all -inline -line {^(X\S+) .*sky130_fd_pr__pfet_01v8_lvt } $netlist] {
        lappend fingers "@m.xswitch.[string tolower $name].msky130_fd_pr__pfet_01v8_lvt\[id\]"
    }
    set plan [footers::plan $ulp_cell [dict get $footer_lines $ulp_cell]]
    set p2 [dict get $plan devices P2]
    set n2 [dict get $plan devices N2]
    if {[llength $fingers] != [dict get $p2 m]} {
        error "[llength $fingers] fingers of P2 extracted, where the plan has [dict get $p2 m]"
    }
    set dir [simulate switch_reverse.sp $ulp_cell [list DIODE_CURRENT [join $fingers " + "]]]
    set log [slurp [file join $dir run.log]]
    set level [echoed $log sleep_vmid_v]
    set diode [echoed $log diode_pa]

    set fills [list VMID_LEVEL $level]
    foreach {device sizes} [list P2 $p2 N2 $n2] {
        foreach key {W L m} {
            lappend fills ${device}_[string toupper $key] [dict get $sizes $key]
        }
    }
    set pair_dir [simulate switch_diode_pair.sp "" $fills]
    set pair [echoed [slurp [file join $pair_dir run.log]] pair_pa]
    list [expr {abs($diode / $pair - 1) < 0.3}] [expr {$level > 0}] \
        [format {VMID %.4g V, in the switch %.4g pA, the pair alone %.4g pA} $level $diode $pair]
} -cleanup {
    foreach name {dir pair_dir} {
        if {[info exists $name]} {
            file delete -force [set $name]
        }
    }
} -match glob -result {1 1 *}

cleanupTests
