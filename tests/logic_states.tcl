#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen cells.tcl]

namespace eval logic_states {
    variable clock CLK
    variable rail_share 0.1   ;# a pin within this share of VDD of a rail is at that rail
}

# DECK
# Statements of a SPICE deck, continuation lines joined
proc logic_states::statements {path} {
    if {![file isfile $path]} {
        error "no deck $path"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    set statements {}
    foreach line $lines {
        if {[string index $line 0] eq "+"} {
            if {![llength $statements]} {
                error "$path: a continuation line before any statement"
            }
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } else {
            lappend statements $line
        }
    }
    return $statements
}

proc logic_states::number {path where text} {
    if {![string is double -strict $text] || $text != $text || abs($text) == Inf} {
        error "$path: $where: '$text' is not a number"
    }
    return [expr {double($text)}]
}

# Supply, stop time and the PWL of each node driven from ground, as a dict:
# vdd, stop and sources (node -> flat list of time and value)
proc logic_states::deck {path} {
    set vdd ""
    set stop ""
    set sources [dict create]
    foreach statement [statements $path] {
        set statement [string trim $statement]
        if {[regexp -nocase {^\.param\s+vdd\s*=\s*(\S+)$} $statement -> value]} {
            set vdd [number $path ".param vdd" $value]
        } elseif {[regexp -nocase {^tran\s+(\S+)\s+(\S+)} $statement -> step value]} {
            set stop [number $path "tran stop time" $value]
        } elseif {[regexp -nocase {^v\S+\s+(\S+)\s+(\S+)\s+pwl\s*\((.*)$} $statement -> node ground body]} {
            set node [string tolower $node]
            if {$ground ne "0"} {
                error "$path: the PWL source of $node is not against ground"
            }
            if {![regexp {^([^()]*)\)\s*$} $body -> body]} {
                error "$path: the PWL of $node is not closed"
            }
            set points [regexp -all -inline {\S+} $body]
            if {[llength $points] < 2 || [llength $points] % 2} {
                error "$path: the PWL of $node has [llength $points] entries, not pairs of time and value"
            }
            set values {}
            set last -Inf
            foreach {text value} $points {
                set time [number $path "PWL of $node" $text]
                if {$time < $last} {
                    error "$path: the PWL of $node goes back in time at $text s"
                }
                set last $time
                lappend values $time [number $path "PWL of $node" $value]
            }
            if {[dict exists $sources $node]} {
                error "$path: $node is driven twice"
            }
            dict set sources $node $values
        }
    }
    if {$vdd eq ""} {
        error "$path: no .param vdd"
    }
    if {$stop eq ""} {
        error "$path: no tran statement"
    }
    return [dict create vdd $vdd stop $stop sources $sources]
}

# Value of a PWL at a time, held flat before its first point and after its last
proc logic_states::value {points time} {
    set before_time [lindex $points 0]
    set before_value [lindex $points 1]
    if {$time <= $before_time} {
        return $before_value
    }
    foreach {at value} $points {
        if {$at >= $time} {
            if {$at == $before_time} {
                return $value
            }
            return [expr {$before_value + ($value - $before_value) * ($time - $before_time) / ($at - $before_time)}]
        }
        set before_time $at
        set before_value $value
    }
    return $before_value
}

# STATES
# Level of a pin as 0 or 1, or "" between the rails
proc logic_states::level {value vdd} {
    variable rail_share
    if {$value <= $rail_share * $vdd} {
        return 0
    }
    if {$value >= (1 - $rail_share) * $vdd} {
        return 1
    }
    return ""
}

# Label of a state: one character an input, a rail pair as 1 (true rail
# high), 0 (complement high) or x (both low)
proc logic_states::label {definition state} {
    set rails [dict get $definition rails]
    set complements [lmap pair $rails {lindex $pair 1}]
    set characters {}
    foreach input [dict get $definition inputs] {
        if {$input in $complements} continue
        set pair [lsearch -inline -exact -index 0 $rails $input]
        if {$pair eq "" || [dict get $state $input]} {
            lappend characters [dict get $state $input]
        } else {
            lappend characters [expr {[dict get $state [lindex $pair 1]] ? 0 : "x"}]
        }
    }
    return [join $characters ""]
}

# Pin levels of a label, the inverse of label
proc logic_states::state {definition label} {
    set rails [dict get $definition rails]
    set complements [lmap pair $rails {lindex $pair 1}]
    set columns [lmap input [dict get $definition inputs] {expr {$input in $complements ? [continue] : $input}}]
    if {[string length $label] != [llength $columns]} {
        error "state '$label' does not give one character for each of [join $columns { }]"
    }
    set state [dict create]
    foreach input $columns character [split $label ""] {
        set pair [lsearch -inline -exact -index 0 $rails $input]
        switch -- $character {
            1 { set levels {1 0} }
            0 { set levels {0 1} }
            x {
                if {$pair eq ""} {
                    error "state '$label': $input has no complement rail to be low with it"
                }
                set levels {0 0}
            }
            default { error "state '$label': '$character' is not 0, 1 or x" }
        }
        dict set state $input [lindex $levels 0]
        if {$pair ne ""} {
            dict set state [lindex $pair 1] [lindex $levels 1]
        }
    }
    return $state
}

# Input states that the deck holds with CLK high, every pin at a rail and
# still, before the stop time, as label -> held time in s. A state with
# both rails of a pair high is listed too, so that the caller sees it.
proc logic_states::driven {path function} {
    variable clock
    set definition [cells::definition $function]
    set deck [deck $path]
    set vdd [dict get $deck vdd]
    set stop [dict get $deck stop]
    set pins [concat $clock [dict get $definition inputs]]
    set times [list 0.0 $stop]
    foreach pin $pins {
        set node [string tolower $pin]
        if {![dict exists $deck sources $node]} {
            error "$path: no PWL source drives $pin"
        }
        foreach {time value} [dict get $deck sources $node] {
            if {$time > 0 && $time < $stop} {
                lappend times $time
            }
        }
    }
    set times [lsort -real -unique $times]
    set held [dict create]
    foreach start [lrange $times 0 end-1] end [lrange $times 1 end] {
        set state [dict create]
        foreach pin $pins {
            set points [dict get $deck sources [string tolower $pin]]
            set first [level [value $points $start] $vdd]
            if {$first eq "" || $first ne [level [value $points $end] $vdd]} {
                set state ""
                break
            }
            dict set state $pin $first
        }
        if {$state eq "" || ![dict get $state $clock]} continue
        set label [label $definition $state]
        if {![cells::legal $definition $state]} {
            set label "$label (illegal)"
        }
        set before [expr {[dict exists $held $label] ? [dict get $held $label] : 0.0}]
        dict set held $label [expr {$before + $end - $start}]
    }
    return $held
}

# Labels of the legal states of a function
proc logic_states::legal {function} {
    set definition [cells::definition $function]
    set labels {}
    foreach state [cells::states [dict get $definition inputs]] {
        if {[cells::legal $definition $state]} {
            lappend labels [label $definition $state]
        }
    }
    return [lsort $labels]
}

# Legal states that the deck never holds in evaluate
proc logic_states::missing {path function} {
    set held [driven $path $function]
    set missing {}
    foreach label [legal $function] {
        if {![dict exists $held $label]} {
            lappend missing $label
        }
    }
    return $missing
}

proc logic_states::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: logic_states.tcl DECK FUNCTION"
    }
    lassign $argv path function
    set held [driven $path $function]
    foreach label [lsort [dict keys $held]] {
        puts [format "%-14s %8.3f ns" $label [expr {1e9 * [dict get $held $label]}]]
    }
    set missing [missing $path $function]
    puts "[llength [legal $function]] legal states, [expr {[llength [legal $function]] - [llength $missing]}] held in evaluate"
    if {[llength $missing]} {
        puts "not held: [join $missing { }]"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic_states::main $argv} code]} {
        puts stderr "logic_states: $code"
        exit 2
    }
    exit $code
}
