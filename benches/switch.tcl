namespace eval switch_bench {
    # Switches in the order that the deck prints them, each with its steps
    variable steps {
        trimode {wait sleep bypass}
        ulp     {wait1 wait2 sleep bypass}
    }

    # Figures that the specification judges, printed under these names once
    # for each switch
    variable judged {leak_ratio_pct active_vgnd_v}

    # Figures that only describe a switch, printed with its kind in front
    variable described {sleep_gated_na sleep_ungated_na active_vgnd_board_v diode_vgnd_v wake_time_ns}

    variable gmin 1e-15   ;# largest gmin at which a sleep current is measured
}

# Every figure that a switch's lines hold, as printed
proc switch_bench::names {kind} {
    variable steps
    variable judged
    variable described
    set names $judged
    foreach name $described {
        lappend names ${kind}_$name
    }
    foreach step [dict get $steps $kind] {
        lappend names ${kind}_bounce_${step}_mv
    }
    return $names
}

# Figures of a log in the lines of each switch, as a dict of kind and a dict
# of name and value. A line "switch KIND" starts the lines of that switch. A
# line that starts with a figure's name is that figure's line and must read
# "name = number", so a value that ngspice failed to compute stops the run
# instead of passing as a number. Every switch of kinds must print each of
# its figures once, and no other switch may print.
proc switch_bench::sections {text kinds expected {globals {}}} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set owner [dict create]
    dict for {kind names} $expected {
        foreach name $names {
            dict lappend owner $name $kind
        }
    }
    set figures [dict create]
    set found [dict create]
    set kind ""
    foreach line [split $text "\r\n"] {
        set line [string trim $line]
        if {[regexp {^switch (\S+)$} $line -> marker]} {
            if {![dict exists $expected $marker] || $marker ni $kinds} {
                error "lines of an unexpected switch \"$marker\""
            }
            set kind $marker
            if {![dict exists $figures $kind]} {
                dict set figures $kind {}
            }
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)} $line -> name]
                || (![dict exists $owner $name] && $name ni $globals)} {
            continue
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]* = (\S+)$} $line -> value] || ![regexp $number $value]} {
            error "garbled figure line \"$line\""
        }
        if {$name in $globals} {
            if {[dict exists $found $name]} {
                error "figure $name printed twice"
            }
            dict set found $name $value
            continue
        }
        if {$kind eq ""} {
            error "figure $name printed before the lines of any switch"
        }
        if {$kind ni [dict get $owner $name]} {
            error "figure $name printed in the lines of $kind"
        }
        if {[dict exists $figures $kind $name]} {
            error "figure $name of $kind printed twice"
        }
        dict set figures $kind $name $value
    }
    foreach name $globals {
        if {![dict exists $found $name]} {
            error "figure $name missing"
        }
    }
    foreach kind $kinds {
        if {![dict exists $figures $kind]} {
            error "no lines of switch $kind"
        }
        foreach name [dict get $expected $kind] {
            if {![dict exists $figures $kind $name]} {
                error "figure $name of $kind missing"
            }
        }
    }
    return [list $figures $found]
}

# The deck's figures of each switch, and the gmin that it ran at, which must
# not exceed the bench's own
proc switch_bench::parse {text {kinds ""}} {
    variable steps
    variable gmin
    if {$kinds eq ""} {
        set kinds [dict keys $steps]
    }
    set expected [dict create]
    foreach kind [dict keys $steps] {
        dict set expected $kind [names $kind]
    }
    lassign [sections $text $kinds $expected gmin] figures found
    if {[dict get $found gmin] > $gmin} {
        error "the deck ran at gmin [dict get $found gmin], above $gmin"
    }
    return $figures
}

# The post script's largest step bounce of each switch
proc switch_bench::parse_post {text {kinds ""}} {
    variable steps
    if {$kinds eq ""} {
        set kinds [dict keys $steps]
    }
    set expected [dict create]
    foreach kind [dict keys $steps] {
        dict set expected $kind bounce_mv
    }
    return [lindex [sections $text $kinds $expected] 0]
}

# The largest step bounce of one switch, as {name value}
proc switch_bench::worst_bounce {figures kind} {
    variable steps
    set worst ""
    foreach step [dict get $steps $kind] {
        set name ${kind}_bounce_${step}_mv
        set value [dict get $figures $kind $name]
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst [list $name $value]
        }
    }
    return $worst
}

proc switch_bench::main {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set path [file join $::env(SIGNOFF_DIR) run.log]
    if {![file isfile $path]} {
        error "no run log at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set figures [parse $text]
    dict for {kind values} $figures {
        lassign [worst_bounce $figures $kind] step value
        puts "switch $kind"
        puts "largest step $step"
        puts "bounce_mv = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {switch_bench::main} message]} {
        puts stderr "switch post: $message"
        exit 1
    }
}
