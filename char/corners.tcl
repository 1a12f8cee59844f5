namespace eval corners {
    variable keys {name process vdd temp}
}

# The [[corner]] tables of a TOML file (or the tables of another array
# name) in file order, each as a dict of its first line number and its
# entries, as {number key value} with the value as written. Lines of other
# tables are passed over; a line of a wanted table that does not parse is an
# error.
proc corners::tables {path {name corner}} {
    if {![file isfile $path]} {
        error "corners: no file $path"
    }
    set in [open $path]
    set lines [split [::read $in] \n]
    close $in

    set tables {}
    set current ""
    set number 0
    foreach line [concat $lines {{[end]}}] {
        incr number
        set text [string trim [regsub {#.*$} $line ""]]
        if {$text eq ""} continue
        if {[string index $text 0] eq "\["} {
            if {$current ne ""} {
                lappend tables $current
            }
            set current [expr {$text eq "\[\[$name\]\]" ? [dict create line $number entries {}] : ""}]
            continue
        }
        if {$current eq ""} continue
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $text -> key value]} {
            error "corners: $path line $number does not parse: $line"
        }
        dict lappend current entries [list $number $key $value]
    }
    return $tables
}

# The [[corner]] tables of a limits file, each as a dict of name, process,
# vdd and temp. A value that is neither a string nor a number, a missing
# key or a second corner of one name is an error.
proc corners::read {path} {
    variable keys
    set corners {}
    foreach table [tables $path] {
        set corner [dict create line [dict get $table line]]
        foreach entry [dict get $table entries] {
            lassign $entry number key value
            if {$key ni $keys} continue
            if {[regexp {^"([^"]*)"$} $value -> string]} {
                set value $string
            } elseif {![string is double -strict $value]} {
                error "corners: $path line $number: $key is neither a string nor a number: $value"
            }
            dict set corner $key $value
        }
        lappend corners [finish $path $corner]
    }

    if {![llength $corners]} {
        error "corners: $path has no \[\[corner\]\]"
    }
    set names {}
    foreach corner $corners {
        set name [dict get $corner name]
        if {$name in $names} {
            error "corners: $path lists corner $name twice"
        }
        lappend names $name
    }
    return $corners
}

proc corners::finish {path corner} {
    variable keys
    foreach key $keys {
        if {![dict exists $corner $key]} {
            error "corners: $path, corner at line [dict get $corner line] has no $key"
        }
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "corners: $path, corner [dict get $corner name]: $key is not a number"
        }
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        error "corners: $path, corner [dict get $corner name]: unknown process '[dict get $corner process]'"
    }
    return [dict remove $corner line]
}

# Names of the [[corner]] tables of a configuration that give a lib, in
# file order. A corner without a name, or a configuration with no such
# corner, is an error.
proc corners::libraries {path} {
    set names {}
    foreach table [tables $path] {
        set name ""
        set lib 0
        foreach entry [dict get $table entries] {
            lassign $entry number key value
            if {$key eq "name" && [regexp {^"([^"]+)"$} $value -> string]} {
                set name $string
            } elseif {$key eq "lib"} {
                set lib 1
            }
        }
        if {$name eq ""} {
            error "corners: $path, corner at line [dict get $table line] has no name"
        }
        if {$lib} {
            lappend names $name
        }
    }
    if {![llength $names]} {
        error "corners: $path gives no corner a lib"
    }
    return $names
}
