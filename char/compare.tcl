#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen libread.tcl]

namespace eval compare {
    # LIMITS
    variable time_pct 1.0      ;# delay, slew and pulse width
    variable time_ns 0.001     ;# or this, whichever is looser
    variable energy_pct 2.0
}

# Every table of one cell, keyed by pin, group type, related pin, timing
# type and table name, each as a dict of its entries keyed by their index
# values
proc compare::tables {path cell} {
    set result [dict create]
    foreach pin [libread::pins $path $cell] {
        foreach type {timing internal_power} {
            foreach group [libread::children [libread::pin $path $cell $pin] $type] {
                set related ""
                set timing_type ""
                if {[dict exists $group attributes related_pin]} {
                    set related [dict get $group attributes related_pin]
                }
                # A delay table is known by its name, whether its arc is
                # written as combinational or as a clock edge
                if {[dict exists $group attributes timing_type]} {
                    set timing_type [dict get $group attributes timing_type]
                }
                if {$timing_type in {combinational rising_edge falling_edge}} {
                    set timing_type ""
                }
                foreach table [dict get $group groups] {
                    set name [dict get $table type]
                    set key [list $pin $type $related $timing_type $name]
                    if {[dict exists $result $key]} {
                        error "$path: cell $cell has two $key tables"
                    }
                    dict set result $key [entries [libread::table $path "cell $cell [join $key]" $table]]
                }
            }
        }
    }
    return $result
}

proc compare::entries {table} {
    set entries [dict create]
    set index [dict get $table index]
    set rows [dict get $table values]
    switch -- [llength $index] {
        0 { dict set entries {} [lindex $rows 0 0] }
        1 {
            foreach x [lindex $index 0] value [lindex $rows 0] {
                dict set entries [list $x] $value
            }
        }
        2 {
            foreach x [lindex $index 0] row $rows {
                foreach y [lindex $index 1] value $row {
                    dict set entries [list $x $y] $value
                }
            }
        }
    }
    return $entries
}

# The kind of figure a table holds, which sets its limit
proc compare::kind {name} {
    switch -glob -- $name {
        cell_* { return delay }
        *_transition { return slew }
        *_power { return energy }
        *_constraint { return width }
    }
    error "no limit for table $name"
}

# The share of its limit that one difference takes: above 1 is a miss
proc compare::score {kind old new} {
    variable time_pct
    variable time_ns
    variable energy_pct
    set difference [expr {abs($new - $old)}]
    if {$kind eq "energy"} {
        if {$old == 0} {
            return [expr {$difference == 0 ? 0.0 : "Inf"}]
        }
        return [expr {$difference / abs($old) * 100.0 / $energy_pct}]
    }
    set relative [expr {$old == 0 ? "Inf" : $difference / abs($old) * 100.0 / $time_pct}]
    return [expr {min($relative, $difference / $time_ns)}]
}

# The largest difference of each kind over the cells, as a dict of kind and
# {score key old new}, and under the kind added the tables of the new file
# that the old one lacks. Every table of the old file must be in the new
# one, and the entries at the index points that both tables share are
# compared, so that a 4 by 4 table can be set against a 5 by 5 one.
proc compare::cells {old new cells} {
    set worst [dict create added {}]
    foreach cell $cells {
        set before [tables $old $cell]
        set after [tables $new $cell]
        foreach key [dict keys $before] {
            if {![dict exists $after $key]} {
                error "$new: cell $cell has no [join $key] table"
            }
        }
        foreach key [dict keys $after] {
            if {![dict exists $before $key]} {
                dict lappend worst added [list $cell {*}$key]
            }
        }
        dict for {key values} $before {
            set kind [kind [lindex $key end]]
            set others [dict get $after $key]
            set shared [lmap point [dict keys $values] {expr {[dict exists $others $point] ? $point : [continue]}}]
            if {![llength $shared]} {
                error "cell $cell [join $key]: the two tables share no index point"
            }
            foreach point $shared {
                set a [dict get $values $point]
                set b [dict get $others $point]
                set score [score $kind $a $b]
                if {![dict exists $worst $kind] || $score > [lindex [dict get $worst $kind] 0]} {
                    dict set worst $kind [list $score [list $cell {*}$key] $a $b]
                }
                # The largest energy difference in pJ as well, because a
                # pin energy of a few tenths of a fJ can miss by percent
                set difference [expr {abs($b - $a)}]
                if {$kind eq "energy" && (![dict exists $worst energy_pj] || $difference > [lindex [dict get $worst energy_pj] 0])} {
                    dict set worst energy_pj [list $difference [list $cell {*}$key] $a $b]
                }
            }
        }
    }
    return $worst
}

proc compare::main {argv} {
    if {[llength $argv] < 3} {
        error "usage: compare.tcl OLD.lib NEW.lib CELL ..."
    }
    set cells [lassign $argv old new]
    set misses 0
    set result [cells $old $new $cells]
    set added [dict get $result added]
    dict for {kind entry} [dict remove $result added] {
        lassign $entry score key a b
        if {$kind eq "energy_pj"} {
            puts [format "%-7s %.3g fJ apart  %s  %.6g against %.6g" energy [expr {$score * 1000}] [join $key] $a $b]
            continue
        }
        puts [format "%-7s %6.2f of its limit  %s  %.6g against %.6g" $kind $score [join $key] $a $b]
        if {$score > 1} {
            incr misses
        }
    }
    puts "[llength $added] tables only in $new, not compared"
    puts "$misses kinds past their limit"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compare::main $argv} message]} {
        puts stderr "compare: $message"
        exit 1
    }
}
