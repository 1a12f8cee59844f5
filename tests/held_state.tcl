#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root gen libread.tcl]

namespace eval held_state {
    variable states {011 101 110 111}   ;# A B C, every side state of the maj3 clock arc
    variable inputs {A B C}
    variable rise 0.5         ;# ns, start of the CLK ramp
    variable evaluate 2.0     ;# ns, from the start of the CLK ramp to the start of its fall
    variable tail 0.5         ;# ns after the end of the falling ramp
    variable gap 2.5          ;# ns from the end of one ramp of a data arc deck to the next edge
    variable max_step 0.25    ;# ns
    variable trtol 0.15
    variable share 0.05       ;# of the table entry
    variable floor 2.0        ;# ps
}

# DECK
# Title, models and options of a deck
proc held_state::head {title corner netlist models} {
    variable trtol
    set lines [list $title ""]
    lappend lines {*}$models
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".option method=trap reltol=1e-3 chgtol=1e-16"
    # At ngspice's default trtol of 7 the 20 to 80 % rise of Y comes out up
    # to 2.5 ps long. At 0.15 every figure is within 0.2 ps of a run with a
    # 1 ps largest step.
    lappend lines ".option trtol=$trtol"
    # A held internal node settles on subthreshold currents, so gmin is set
    # well below them.
    lappend lines ".option gmin=1e-15" ".include [list $netlist]" ""
    return $lines
}

# One copy of the cell a side state, the inputs DC at the state from the
# operating point on, so each copy has been in precharge for as long as it
# takes to settle before CLK rises once
proc held_state::deck {cell corner slew load netlist models} {
    variable states
    variable inputs
    variable rise
    variable evaluate
    variable tail
    variable max_step
    set vdd [dict get $corner vdd]
    set ports [deck::cell_ports $netlist $cell [concat $inputs CLK Y VPWR VGND VNB]]
    set ramp [expr {$slew / 0.6}]
    set fall [expr {$rise + $evaluate}]
    set stop [expr {$fall + $ramp + $tail}]
    set half [format %.6g [expr {$vdd / 2.0}]]
    set low [format %.6g [expr {0.2 * $vdd}]]
    set high [format %.6g [expr {0.8 * $vdd}]]

    set lines [head "$cell held side states at [dict get $corner name], CLK slew $slew ns, load $load pF" \
        $corner $netlist $models]

    # CLOCK
    set points [list 0 0 [format %.9gn $rise] 0 [format %.9gn [expr {$rise + $ramp}]] $vdd \
        [format %.9gn $fall] $vdd [format %.9gn [expr {$fall + $ramp}]] 0]
    lappend lines "Vclk clk 0 pwl([join $points { }])" ""

    # ONE COPY A STATE
    set measures {}
    foreach state $states {
        set levels [split $state ""]
        set connections [dict create CLK clk VGND 0 VNB 0 VPWR vpwr_$state Y y_$state]
        lappend lines "Vvpwr_$state vpwr_$state 0 $vdd"
        foreach input $inputs level $levels {
            set node [string tolower $input]_$state
            dict set connections $input $node
            lappend lines "V$node $node 0 [expr {$level * $vdd}]"
        }
        lappend lines "Xcell_$state [join [lmap port $ports {dict get $connections $port}] { }] $cell"
        lappend lines "Cy_$state y_$state 0 ${load}p" ""
        lappend measures "meas tran d_$state trig v(clk) val=$half rise=1 targ v(y_$state) val=$half rise=1"
        lappend measures "meas tran t_$state trig v(y_$state) val=$low rise=1 targ v(y_$state) val=$high rise=1"
    }

    lappend lines ".control" "tran 1p [format %.9gn $stop] 0 [format %.6gn $max_step]" {*}$measures
    lappend lines "echo deck done" "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

proc held_state::names {} {
    variable states
    return [concat [lmap state $states {string cat d_$state}] [lmap state $states {string cat t_$state}]]
}

# FIGURES
# Delay and transition of each state in ps, from one run's log
proc held_state::figures {log messages} {
    variable states
    set values [results::parse $log [names] $messages]
    set figures [dict create]
    foreach state $states {
        dict set figures $state [list \
            [expr {[dict get $values d_$state] * 1e12}] \
            [expr {[dict get $values t_$state] * 1e12}]]
    }
    return $figures
}

# JUDGING
# The state of the greatest delay, with that delay and its own transition.
# The states default to those of the maj3 clock arc.
proc held_state::slowest {figures {states {}}} {
    if {![llength $states]} {
        set states $held_state::states
    }
    set slowest {}
    foreach state $states {
        if {![dict exists $figures $state]} {
            error "no figures for state $state"
        }
        set pair [dict get $figures $state]
        if {[llength $pair] != 2} {
            error "state $state: '$pair' is not a delay and a transition"
        }
        foreach value $pair {
            if {![string is double -strict $value]} {
                error "state $state: '$value' is not a number"
            }
        }
        lassign $pair delay transition
        if {![llength $slowest] || $delay > [lindex $slowest 1]} {
            set slowest [list $state $delay $transition]
        }
    }
    return $slowest
}

# Misses of the slowest state against the table's delay and transition
# (ps). A figure passes within the share of its entry or the floor,
# whichever is wider, on either side.
proc held_state::judge {figures delay_entry transition_entry {states {}}} {
    variable share
    variable floor
    lassign [slowest $figures $states] state delay transition
    set misses {}
    foreach what {delay transition} measured [list $delay $transition] entry [list $delay_entry $transition_entry] {
        if {![string is double -strict $entry]} {
            error "table $what '$entry' is not a number"
        }
        set limit [expr {max($share * $entry, $floor)}]
        if {abs($measured - $entry) > $limit} {
            lappend misses [format "state %s %s %.1f ps, table %.1f ps (limit %.1f ps)" \
                $state $what $measured $entry $limit]
        }
    }
    return $misses
}

# LIBERTY
# The cell_rise and rise_transition entries (ps) of an arc at one grid
# point, by default the CLK rising_edge arc of Y
proc held_state::entries {liberty cell slew load {output Y} {related CLK} {timing_type rising_edge}} {
    set entries {}
    foreach name {cell_rise rise_transition} {
        set table [libread::timing_table $liberty $cell $output $related $name $timing_type]
        set point [libread::point $table $slew $load]
        if {![dict get $point grid]} {
            error "$liberty: $cell $name has no grid point at $slew ns, $load pF"
        }
        lappend entries [expr {[dict get $point value] * 1e3}]
    }
    return $entries
}

# RUN
proc held_state::corner {name} {
    foreach corner [corners::read [file join $::root signoff domino.limits.toml]] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name in the limits file"
}

# One ngspice run of a deck in the given folder, as NAME.sp, with its log
# and ngspice's own messages in files of their own
proc held_state::simulate {what folder name text} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    file mkdir $folder
    char::spiceinit $folder
    set out [open [file join $folder $name.sp] w]
    puts -nonewline $out $text
    close $out
    if {[catch {exec env OMP_NUM_THREADS=1 sh -c "cd [list $folder] && ngspice -b $name.sp > $name.log 2> $name.err"} message]} {
        error "$what: ngspice failed: $message"
    }
    return [list [file join $folder $name.log] [file join $folder $name.err]]
}

# Figures of every state from one ngspice run in the given folder
proc held_state::run {cell corner_name slew load netlist folder} {
    set corner [corner $corner_name]
    set text [deck $cell $corner $slew $load $netlist [char::model_lines [dict get $corner process]]]
    return [figures {*}[simulate "$cell $corner_name" $folder held $text]]
}

# Misses of one cell, corner and table point. The Liberty table is read
# before the run, so a missing file or entry fails without a simulation.
proc held_state::check {cell corner_name slew load liberty netlist folder} {
    lassign [entries $liberty $cell $slew $load] delay_entry transition_entry
    set figures [run $cell $corner_name $slew $load $netlist $folder]
    return [judge $figures $delay_entry $transition_entry]
}

# DATA ARCS
# One copy a side state of a data arc. The other inputs are DC at the side
# state, CLK rises once, and the input rises after the settling gap, so
# each copy has been in precharge for as long as it takes to settle. sides
# is a dict of a label and the other inputs' levels.
proc held_state::data_deck {cell corner slew load netlist models inputs outputs output input sides} {
    variable rise
    variable gap
    variable max_step
    set vdd [dict get $corner vdd]
    set ports [deck::cell_ports $netlist $cell [concat $inputs CLK $outputs VPWR VGND VNB]]
    set ramp [expr {$slew / 0.6}]
    set edge [expr {$rise + $ramp + $gap}]
    set stop [expr {$edge + $ramp + $gap}]
    set half [format %.6g [expr {$vdd / 2.0}]]
    set low [format %.6g [expr {0.2 * $vdd}]]
    set high [format %.6g [expr {0.8 * $vdd}]]

    set lines [head "$cell held side states of $input to $output at [dict get $corner name], slew $slew ns, load $load pF" \
        $corner $netlist $models]

    # CLOCK AND INPUT
    set clock [list 0 0 [format %.9gn $rise] 0 [format %.9gn [expr {$rise + $ramp}]] $vdd]
    set data [list 0 0 [format %.9gn $edge] 0 [format %.9gn [expr {$edge + $ramp}]] $vdd]
    lappend lines "Vclk clk 0 pwl([join $clock { }])" "Vdata data 0 pwl([join $data { }])" ""

    # ONE COPY A SIDE STATE
    set measures {}
    dict for {label side} $sides {
        set connections [dict create CLK clk VGND 0 VNB 0 VPWR vpwr_$label]
        lappend lines "Vvpwr_$label vpwr_$label 0 $vdd"
        foreach pin $outputs {
            set node [string tolower $pin]_$label
            dict set connections $pin $node
            lappend lines "C$node $node 0 ${load}p"
        }
        foreach pin $inputs {
            if {$pin eq $input} {
                dict set connections $pin data
                continue
            }
            if {![dict exists $side $pin]} {
                error "side state $label gives no level for $pin"
            }
            set node [string tolower $pin]_$label
            dict set connections $pin $node
            lappend lines "V$node $node 0 [expr {[dict get $side $pin] * $vdd}]"
        }
        lappend lines "Xcell_$label [join [lmap port $ports {dict get $connections $port}] { }] $cell" ""
        set y [string tolower $output]_$label
        lappend measures "meas tran d_$label trig v(data) val=$half rise=1 targ v($y) val=$half rise=1"
        lappend measures "meas tran t_$label trig v($y) val=$low rise=1 targ v($y) val=$high rise=1"
    }

    lappend lines ".control" "tran 1p [format %.9gn $stop] 0 [format %.6gn $max_step]" {*}$measures
    lappend lines "echo deck done" "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Misses of one data arc at one table point against its held side states
proc held_state::data_check {cell corner_name slew load liberty netlist folder output input sides} {
    lassign [entries $liberty $cell $slew $load $output $input ""] delay_entry transition_entry
    set library [cells::load [file join $::root library.tcl]]
    set definition [cells::definition [dict get $library $cell function]]
    set corner [corner $corner_name]
    set text [data_deck $cell $corner $slew $load $netlist [char::model_lines [dict get $corner process]] \
        [dict get $definition inputs] [dict keys [dict get $definition outputs]] $output $input $sides]
    lassign [simulate "$cell $corner_name" $folder data $text] log messages
    set labels [dict keys $sides]
    set names [concat [lmap label $labels {string cat d_$label}] [lmap label $labels {string cat t_$label}]]
    set values [results::parse $log $names $messages]
    set figures [dict create]
    foreach label $labels {
        dict set figures $label [list [expr {[dict get $values d_$label] * 1e12}] [expr {[dict get $values t_$label] * 1e12}]]
    }
    return [judge $figures $delay_entry $transition_entry $labels]
}

proc held_state::main {argv} {
    set cell ""
    set corner_name ""
    set slew ""
    set load ""
    set folder ""
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -cell   { set argv [lassign $argv cell] }
            -corner { set argv [lassign $argv corner_name] }
            -slew   { set argv [lassign $argv slew] }
            -load   { set argv [lassign $argv load] }
            -run    { set argv [lassign $argv folder] }
            default { error "unknown option $word (-cell NAME, -corner NAME, -slew NS, -load PF, -run DIR)" }
        }
    }
    if {$cell eq "" || $corner_name eq "" || $slew eq "" || $load eq ""} {
        error "usage: held_state.tcl -cell NAME -corner NAME -slew NS -load PF \[-run DIR\]"
    }
    if {$folder eq ""} {
        set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
            held-state-[pid] $cell $corner_name]
    }
    set liberty [file join $::root lib diode_domino__$corner_name.lib]
    lassign [entries $liberty $cell $slew $load] delay_entry transition_entry
    set figures [run $cell $corner_name $slew $load [file join $::root build extracted $cell.spice] $folder]
    dict for {state pair} $figures {
        puts [format "%s delay %.1f ps transition %.1f ps" $state {*}$pair]
    }
    puts [format "table delay %.1f ps transition %.1f ps" $delay_entry $transition_entry]
    foreach miss [judge $figures $delay_entry $transition_entry] {
        puts "miss: $miss"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {held_state::main $argv} message]} {
        puts stderr "held_state: $message"
        exit 1
    }
}
