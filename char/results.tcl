namespace eval results {}

# Every "name = value" line of an ngspice log. The log must end its deck
# (the control block echoes "deck done"), carry no error line, and give
# each expected name exactly once as a number. messages names the file of
# ngspice's own messages where they were kept apart, which must exist and
# carry no error line either.
proc results::parse {path expected {messages ""}} {
    if {![file isfile $path]} {
        error "no ngspice log $path"
    }
    set in [open $path]
    set text [read $in]
    close $in

    # ngspice's own messages, when they were written to a file of their own
    set checked [list $path $text]
    if {$messages ne ""} {
        if {![file isfile $messages]} {
            error "no ngspice message file $messages"
        }
        set in [open $messages]
        lappend checked $messages [read $in]
        close $in
    }
    foreach {file content} $checked {
        foreach line [split $content \n] {
            if {[regexp -nocase {^\s*(error|fatal)\y} $line]} {
                error "$file: ngspice reports: [string trim $line]"
            }
        }
    }
    if {![regexp -line {^deck done$} $text]} {
        error "$path: ngspice stopped before the end of the deck"
    }

    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([a-z_][a-z0-9_]*)\s+=\s+(\S+)} $line -> name value]} continue
        if {$name ni $expected} continue
        if {[dict exists $values $name]} {
            error "$path: $name is given twice"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$path: $name is not a number: '$value'"
        }
        dict set values $name $value
    }
    foreach name $expected {
        if {![dict exists $values $name]} {
            error "$path: no value for $name (a measure that failed or a line that did not parse)"
        }
    }
    return $values
}

# The greatest of a list of values, and which one it was
proc results::greatest {values} {
    if {![llength $values]} {
        error "no values to choose from"
    }
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] > [lindex $values $best]} {
            set best $index
        }
    }
    return [list [lindex $values $best] $best]
}

# TABLES
# Liberty figures of one cell at one corner from the deck's plan and the
# values of its log. Times in ns, capacitance in pF, energy in pJ, leakage
# in nW.
proc results::tables {plan values} {
    set vdd [dict get $plan vdd]
    set points [dict get $plan points]

    # Leakage of each state, by its CLK and input values
    set leakage [dict create]
    foreach state [dict get $plan leakage] {
        set power [dict get $values [dict get $state name]]
        if {$power < 0} {
            error "leakage of state [dict get $state state] is negative: $power W"
        }
        dict for {output name} [dict get $state outputs] {
            set level [dict get $values $name]
            set expected [expr {[dict get $state high $output] ? $vdd : 0.0}]
            if {abs($level - $expected) > 0.1 * $vdd} {
                error "state [dict get $state state] holds $output at $level V, not $expected V"
            }
        }
        dict set leakage [dict get $state state] [expr {$power * 1e9}]
    }

    set figures [dict create leakage $leakage]
    foreach point $points {
        set index [dict get $point index]
        set slew [dict get $point slew]
        set load [expr {[dict get $point load] * 1e-12}]
        if {![dict exists $plan events $slew]} {
            error "no events at slew $slew ns"
        }
        set number 0
        foreach event [dict get $plan events $slew] {
            set name e${number}_p$index
            set kind [dict get $event kind]
            set clock [expr {$kind in {clock_rise data_rise idle_rise}}]
            set state [dict merge [list CLK $clock] [dict get $event state]]
            set state_key [state_key $leakage $state]
            set window [expr {([dict get $event until] - [dict get $event at]) * 1e-9}]
            set energy [expr {-$vdd * [dict get $values q_$name] \
                - [dict get $leakage $state_key] * 1e-9 * $window}]
            if {$kind in {clock_rise data_rise}} {
                set energy [expr {$energy - $load * $vdd * $vdd}]
            }
            set entry [dict create event $number energy [expr {$energy * 1e12}]]
            if {[dict exists $values d_$name]} {
                dict set entry delay [expr {[dict get $values d_$name] * 1e9}]
                dict set entry slew [expr {[dict get $values s_$name] * 1e9}]
            }
            if {[dict exists $values w_$name]} {
                dict set entry width [expr {[dict get $values w_$name] * 1e9}]
            }
            settled $entry $window $slew "event $number ($kind) at point $index"
            if {[dict exists $values c_$name]} {
                dict set entry charge [dict get $values c_$name]
            }
            set arc [arc_name $event]
            dict lappend figures $arc [list $index $entry]
            incr number
        }
    }
    return $figures
}

# An event's output must reach its new level, and its dynamic node the
# level that ends a pulse width, inside the event's phase. The delay and the
# width run from the 50 % point of the edge, half a ramp into the phase, and
# the output's full swing is its 20 to 80 % slew over 0.6.
proc results::settled {entry window slew what} {
    set start [expr {$slew / 0.6 / 2.0}]
    set window [expr {$window * 1e9}]
    set ends {}
    if {[dict exists $entry delay]} {
        lappend ends output [expr {$start + [dict get $entry delay] + [dict get $entry slew] / 0.6}]
    }
    if {[dict exists $entry width]} {
        lappend ends "dynamic node" [expr {$start + [dict get $entry width]}]
    }
    foreach {part end} $ends {
        if {$end > $window} {
            error [format "%s: the %s settles %.4g ns into a phase of %.4g ns" $what $part $end $window]
        }
    }
}

# Leakage states are keyed by the dict that the deck wrote, in its order
proc results::state_key {leakage state} {
    foreach key [dict keys $leakage] {
        set same 1
        dict for {pin value} $key {
            if {![dict exists $state $pin] || [dict get $state $pin] != $value} {
                set same 0
                break
            }
        }
        if {$same && [dict size $key] == [dict size $state]} {
            return $key
        }
    }
    error "no leakage state for $state"
}

# Arcs are named by kind, output and input, for example clock_rise:Y,
# data_rise:Y_N:A, idle_fall and pin_rise:B
proc results::arc_name {event} {
    switch [dict get $event kind] {
        idle_rise - idle_fall {
            return [dict get $event kind]
        }
        clock_rise - clock_fall {
            return "[dict get $event kind]:[dict get $event output]"
        }
        data_rise {
            return "data_rise:[dict get $event output]:[dict get $event input]"
        }
        pin_rise - pin_fall {
            return "[dict get $event kind]:[dict get $event input]"
        }
    }
    error "unknown event kind [dict get $event kind]"
}

# The slowest side state at every table point: for each point, the entry
# with the greatest value of the key among the arc's events
proc results::worst {figures arc key points} {
    if {![dict exists $figures $arc]} {
        error "no events for arc $arc"
    }
    set table {}
    foreach point $points {
        set index [dict get $point index]
        set candidates {}
        foreach item [dict get $figures $arc] {
            lassign $item at entry
            if {$at == $index} {
                lappend candidates $entry
            }
        }
        if {![llength $candidates]} {
            error "arc $arc has no entry at point $index"
        }
        set best [lindex [greatest [lmap entry $candidates {dict get $entry $key}]] 1]
        lappend table [lindex $candidates $best]
    }
    return $table
}

# Least CLK pulse width at each slew: the greatest over the given arcs
# (every output's), loads and side states, and never less than the full
# ramp (slew / 0.6), as in the kit
proc results::widths {figures arcs points slews} {
    if {![llength $arcs]} {
        error "no arcs to take pulse widths from"
    }
    foreach arc $arcs {
        if {![dict exists $figures $arc]} {
            error "no events for $arc"
        }
    }
    set result {}
    foreach slew $slews {
        set widths {}
        foreach arc $arcs {
            foreach item [dict get $figures $arc] {
                lassign $item index entry
                if {[dict get [lindex $points $index] slew] == $slew} {
                    lappend widths [dict get $entry width]
                }
            }
        }
        if {![llength $widths]} {
            error "[join $arcs {, }] [expr {[llength $arcs] > 1 ? "have" : "has"}] no width at slew $slew ns"
        }
        lappend result [expr {max([lindex [greatest $widths] 0], $slew / 0.6)}]
    }
    return $result
}
