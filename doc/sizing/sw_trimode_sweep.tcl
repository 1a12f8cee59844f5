#!/usr/bin/env tclsh

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root gen template.tcl]
source [file join $root gen schematic.tcl]
source [file join $root char char.tcl]
source [file join $root char corners.tcl]
source [file join $root benches switch.tcl]

namespace eval sweep {}

proc sweep::slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc sweep::spill {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# The template's LVS netlist carries no junction areas, so each device gets
# those of four fingers with shared diffusion, as the drawn switch has.
proc sweep::stand_in {name n1 n3 c1_width c1_length multiple folder} {
    set devices [list \
        N1 [list W $n1 L 0.5 m 1] \
        N2 [list W $n1 L 0.15 m 1] \
        C1 [list W $c1_width L $c1_length m 1] \
        P1 [list W [expr {$multiple * 1.0}] L 0.15 m 1] \
        N3 [list W $n3 L 0.15 m 1]]
    set path [schematic::netlist sw_trimode $name $devices $folder]
    set lines {}
    foreach line [split [slurp $path] "\n"] {
        if {[regexp {^X\S+ .* W=(\S+) nf=1} $line -> width]} {
            set finger [expr {$width / 4.0}]
            append line [format " ad=%g as=%g pd=%g ps=%g" \
                [expr {2 * $finger * 0.29}] [expr {3 * $finger * 0.29}] \
                [expr {4 * ($finger + 0.29)}] [expr {6 * ($finger + 0.29)}]]
        }
        lappend lines $line
    }
    spill $path [join $lines "\n"]
    return $path
}

# The bench with one switch. The other switches' lines all carry their kind,
# as a word of their node, source or vector names, and go with their
# continuation lines, and the loop over the switches keeps only this one.
proc sweep::single {text kind} {
    variable ::switch_bench::steps
    set others [lsearch -all -inline -not -exact [dict keys $steps] $kind]
    set lines {}
    set keep 1
    foreach line [split $text "\n"] {
        if {[regexp {^(\s*)foreach kind } $line -> indent]} {
            lappend lines "${indent}foreach kind $kind"
            continue
        }
        if {[string index $line 0] ne "+"} {
            set keep 1
            foreach other $others {
                if {[regexp "(^|\[^A-Za-z\])${other}(\[^A-Za-z\]|\$)" $line]} {
                    set keep 0
                }
            }
        }
        if {$keep} {
            lappend lines $line
        }
    }
    return [join $lines "\n"]
}

# The corner's process, temperature and supply, from the locked limits file
proc sweep::corner {name} {
    variable ::root
    foreach entry [corners::read [file join $root signoff domino.limits.toml]] {
        if {[dict get $entry name] eq $name} {
            return $entry
        }
    }
    error "no corner $name in the limits file"
}

# Header, cells and bench body, as signoff puts them together. Switches is a
# dict of each kind's netlist and cell name, and a kind left out of it has
# its lines taken out of the bench. A parameter gmin replaces the deck's
# option.
proc sweep::deck {folder corner switches parameters} {
    variable ::root
    set lines [split [slurp [file join $root benches switch.sp]] "\n"]
    set body [join [lrange $lines 1 end] "\n"]
    if {[dict size $switches] == 1} {
        set body [single $body [dict keys $switches]]
    }
    dict for {kind switch} $switches {
        regsub -all "sw_${kind}_m\[0-9\]+" $body [lindex $switch 1] body
    }
    dict for {parameter value} $parameters {
        if {$parameter eq "gmin"} {
            if {![regsub "\n\\.option gmin=\[^ \n\]+" $body "\n.option gmin=$value" body]} {
                error "the bench has no .option gmin"
            }
        } elseif {![regsub "\n\\.param $parameter = \[^ \n\]+" $body "\n.param $parameter = $value" body]} {
            error "the bench has no .param $parameter"
        }
    }
    set found [corner $corner]
    set text "[lindex $lines 0]\n.lib [char::models] [dict get $found process]\n"
    append text ".temp [dict get $found temp]\n.param vdd=[dict get $found vdd]\n"
    foreach cell {dom_maj3_x1 dom_xor3_dr_x1} {
        append text ".include [file join $root build extracted $cell.spice]\n"
    }
    dict for {kind switch} $switches {
        append text ".include [lindex $switch 0]\n"
    }
    spill [file join $folder deck.sp] "$text$body"
}

# Runs the deck of a folder and prints each switch's figures and its largest
# step bounce
proc sweep::run {folder kinds} {
    set start [clock milliseconds]
    if {[catch {exec sh -c "cd $folder && OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2> run.err"} message]} {
        error "ngspice failed in $folder: $message"
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set figures [switch_bench::parse [slurp [file join $folder run.log]] $kinds]
    foreach kind $kinds {
        dict for {figure value} [dict get $figures $kind] {
            puts "$figure = $value"
        }
        lassign [switch_bench::worst_bounce $figures $kind] step value
        puts "bounce_mv = $value ($step)"
    }
    puts "seconds = $seconds"
}

# An extracted switch from build/extracted
proc sweep::extracted {name} {
    variable ::root
    set path [file join $root build extracted $name.spice]
    if {![file isfile $path]} {
        error "no extracted netlist $path"
    }
    return $path
}

proc sweep::main {arguments} {
    if {[llength $arguments] < 7 || [llength $arguments] % 2 == 0} {
        error "usage: FOLDER CORNER N1|extracted N3 C1_W C1_L MULTIPLE ?PARAMETER VALUE ...? (widths in um)"
    }
    lassign $arguments folder corner n1 n3 c1_width c1_length multiple
    set parameters [lrange $arguments 7 end]
    file mkdir $folder
    set folder [file normalize $folder]
    set name sw_trimode_m$multiple
    if {$n1 eq "extracted"} {
        set switch [extracted $name]
    } else {
        set switch [stand_in $name $n1 $n3 $c1_width $c1_length $multiple $folder]
    }
    deck $folder $corner [dict create trimode [list $switch $name]] $parameters
    run $folder trimode
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::main $argv} message]} {
        puts stderr "sweep: $message"
        exit 1
    }
}
