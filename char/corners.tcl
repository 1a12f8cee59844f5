namespace eval corners {
    variable keys {name process vdd temp}
}

# The [[corner]] tables of a TOML file, each as a dict of name, process,
# vdd and temp. Lines of other tables are passed over; a corner line that
# does not parse, a missing key or a second corner of one name is an error.
proc corners::read {path} {
    variable keys
    if {![file isfile $path]} {
        error "corners: no file $path"
    }
    set in [open $path]
    set lines [split [::read $in] \n]
    close $in

    set corners {}
    set current ""
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {#.*$} $line ""]]
        if {$text eq ""} continue
        if {[string index $text 0] eq "\["} {
            if {$current ne ""} {
                lappend corners [finish $path $current]
            }
            set current [expr {$text eq "\[\[corner\]\]" ? [dict create line $number] : ""}]
            continue
        }
        if {$current eq ""} continue
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $text -> key value]} {
            error "corners: $path line $number does not parse: $line"
        }
        if {$key ni $keys} continue
        if {[regexp {^"([^"]*)"$} $value -> string]} {
            set value $string
        } elseif {![string is double -strict $value]} {
            error "corners: $path line $number: $key is neither a string nor a number: $value"
        }
        dict set current $key $value
    }
    if {$current ne ""} {
        lappend corners [finish $path $current]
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
    if {![file isfile $path]} {
        error "corners: no file $path"
    }
    set in [open $path]
    set lines [split [::read $in] \n]
    close $in

    set names {}
    set current ""
    set number 0
    foreach line [concat $lines {{[end]}}] {
        incr number
        set text [string trim [regsub {#.*$} $line ""]]
        if {[string index $text 0] eq "\["} {
            if {$current ne ""} {
                if {![dict exists $current name]} {
                    error "corners: $path, corner at line [dict get $current line] has no name"
                }
                if {[dict get $current lib]} {
                    lappend names [dict get $current name]
                }
            }
            set current [expr {$text eq "\[\[corner\]\]" ? [dict create line $number lib 0] : ""}]
            continue
        }
        if {$current eq "" || $text eq ""} continue
        if {[regexp {^name\s*=\s*"([^"]+)"$} $text -> name]} {
            dict set current name $name
        } elseif {[regexp {^lib\s*=} $text]} {
            dict set current lib 1
        }
    }
    if {![llength $names]} {
        error "corners: $path gives no corner a lib"
    }
    return $names
}
