#!/usr/bin/env tclsh

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root gen template.tcl]
source [file join $root gen schematic.tcl]
source [file join $root char char.tcl]
source [file join $root char corners.tcl]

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

# Header, cells and bench body, as signoff puts them together
proc sweep::deck {folder corner switch name parameters} {
    variable ::root
    set lines [split [slurp [file join $root benches switch.sp]] "\n"]
    set body [join [lrange $lines 1 end] "\n"]
    regsub -all {sw_trimode_m[0-9]+} $body $name body
    dict for {parameter value} $parameters {
        if {![regsub "\n\\.param $parameter = \[^ \n\]+" $body "\n.param $parameter = $value" body]} {
            error "the bench has no .param $parameter"
        }
    }
    # The corner's section of the kit's combined library, its temperature
    # and supply, from the locked limits file
    set found ""
    foreach entry [corners::read [file join $root signoff domino.limits.toml]] {
        if {[dict get $entry name] eq $corner} {
            set found $entry
        }
    }
    if {$found eq ""} {
        error "no corner $corner in the limits file"
    }
    set text "[lindex $lines 0]\n.lib [char::models] [dict get $found process]\n"
    append text ".temp [dict get $found temp]\n.param vdd=[dict get $found vdd]\n"
    foreach cell {dom_maj3_x1 dom_xor3_dr_x1} {
        append text ".include [file join $root build extracted $cell.spice]\n"
    }
    append text ".include $switch\n$body"
    spill [file join $folder deck.sp] $text
}

proc sweep::main {arguments} {
    variable ::root
    if {[llength $arguments] < 7 || [llength $arguments] % 2 == 0} {
        error "usage: FOLDER CORNER N1|extracted N3 C1_W C1_L MULTIPLE ?PARAMETER VALUE ...? (widths in um)"
    }
    lassign $arguments folder corner n1 n3 c1_width c1_length multiple
    set parameters [lrange $arguments 7 end]
    file mkdir $folder
    set folder [file normalize $folder]
    set name sw_trimode_m$multiple
    if {$n1 eq "extracted"} {
        set switch [file join $root build extracted $name.spice]
        if {![file isfile $switch]} {
            error "no extracted netlist $switch"
        }
    } else {
        set switch [stand_in $name $n1 $n3 $c1_width $c1_length $multiple $folder]
    }
    deck $folder $corner $switch $name $parameters

    set start [clock milliseconds]
    if {[catch {exec sh -c "cd $folder && OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2> run.err"} message]} {
        error "ngspice failed in $folder: $message"
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    source [file join $root benches switch.tcl]
    set figures [switch_bench::parse [slurp [file join $folder run.log]]]
    dict for {figure value} $figures {
        puts "$figure = $value"
    }
    puts "bounce_mv = [lindex [switch_bench::worst_bounce $figures] 1]"
    puts "seconds = $seconds"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::main $argv} message]} {
        puts stderr "sweep: $message"
        exit 1
    }
}
