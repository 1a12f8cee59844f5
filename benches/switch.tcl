namespace eval switch_bench {
    # Figures that the deck echoes, each exactly once
    variable names {
        sleep_gated_na sleep_ungated_na leak_ratio_pct
        bounce_wait_mv bounce_sleep_mv bounce_bypass_mv
        active_vgnd_v active_vgnd_board_v diode_vgnd_v wake_time_ns
    }
    variable steps {bounce_wait_mv bounce_sleep_mv bounce_bypass_mv}
}

# Figures of a run log as a dict. A line that starts with a figure's name is
# that figure's line and must read "name = number", so a value that ngspice
# failed to compute stops the run instead of passing as a number.
proc switch_bench::parse {text} {
    variable names
    set figures [dict create]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text "\r\n"] {
        set line [string trim $line]
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)} $line -> name] || $name ni $names} {
            continue
        }
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]* = (\S+)$} $line -> value] || ![regexp $number $value]} {
            error "garbled figure line \"$line\""
        }
        if {[dict exists $figures $name]} {
            error "figure $name printed twice"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "figure $name missing"
        }
    }
    return $figures
}

# The largest step bounce, as {name value}
proc switch_bench::worst_bounce {figures} {
    variable steps
    set worst ""
    foreach step $steps {
        set value [dict get $figures $step]
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst [list $step $value]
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
    lassign [worst_bounce $figures] step value
    puts "bounce_mv = $value"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {switch_bench::main} message]} {
        puts stderr "switch post: $message"
        exit 1
    }
}
