#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here sw_trimode_sweep.tcl]
source [file join $root gen footers.tcl]

# The template's LVS netlist carries no junction areas, so each finger gets
# its share of the drawn stripes: a device of m fingers lies on m + 1
# stripes 0.29 um wide with shared diffusion, the outer ones on its source.
# Devices named in omitted are left out.
proc sweep::plan_stand_in {name params folder {omitted {}}} {
    set plan [footers::plan $name $params]
    set devices [footers::devices $plan]
    foreach device $omitted {
        dict set devices $device {omit 1}
    }
    set path [schematic::netlist [dict get $plan template] $name $devices $folder]
    set lines {}
    foreach line [split [slurp $path] "\n"] {
        if {[regexp {^X\S+ .* W=(\S+) nf=1 m=(\d+)} $line -> width count]} {
            set drains [expr {($count + 1) / 2}]
            set sources [expr {$count + 1 - $drains}]
            append line [format " ad=%g as=%g pd=%g ps=%g" \
                [expr {$drains * $width * 0.29 / $count}] [expr {$sources * $width * 0.29 / $count}] \
                [expr {2.0 * $drains * ($width + 0.29) / $count}] [expr {2.0 * $sources * ($width + 0.29) / $count}]]
        }
        lappend lines $line
    }
    spill $path [join $lines "\n"]
    return $path
}

proc sweep::ulp_main {arguments} {
    if {[llength $arguments] < 8 || [llength $arguments] % 2 == 1} {
        error "usage: FOLDER CORNER W_SWITCH|extracted W_DIODE W_C1 L_C1 W_BYPASS MULTIPLE ?PARAMETER VALUE ...? (widths in um)"
    }
    lassign $arguments folder corner w_switch w_diode w_c1 l_c1 w_bypass multiple
    set parameters [lrange $arguments 8 end]
    file mkdir $folder
    set folder [file normalize $folder]
    set name sw_ulp_m$multiple
    if {$w_switch eq "extracted"} {
        set switch [extracted $name]
    } else {
        set params [list kind ulp w_switch $w_switch w_diode $w_diode wait_multiple $multiple \
            w_c1 $w_c1 l_c1 $l_c1 w_bypass $w_bypass bits 4]
        set switch [plan_stand_in $name $params $folder]
    }
    deck $folder $corner [dict create ulp [list $switch $name]] $parameters
    run $folder ulp
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::ulp_main $argv} message]} {
        puts stderr "sweep: $message"
        exit 1
    }
}
