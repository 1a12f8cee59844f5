#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen template.tcl]
source [file join $root gen cells.tcl]
source [file join $root gen generate.tcl]

namespace eval tile {
    variable orientations {N FS}
}

# PLACEMENT LIST
# One row per line, bottom row first: "row ORIENTATION CELL ...". N keeps
# VGND at the row's bottom edge, FS mirrors the row so it shares the rail below.
proc tile::read_placement {path library} {
    variable orientations
    if {![file exists $path]} {
        error "placement list $path does not exist"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in

    set rows {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "row"} {
            error "$path:$number: expected 'row ORIENTATION CELL ...'"
        }
        set orientation [lindex $words 1]
        if {$orientation ni $orientations} {
            error "$path:$number: unknown orientation '$orientation' (N or FS)"
        }
        set names [lrange $words 2 end]
        if {![llength $names]} {
            error "$path:$number: row has no cell"
        }
        foreach name $names {
            if {![dict exists $library $name]} {
                error "$path:$number: unknown cell '$name', not in the library"
            }
        }
        lappend rows [list $orientation $names]
    }
    if {![llength $rows]} {
        error "$path: no rows"
    }
    return $rows
}

# SIZE and the PORT rectangles of each pin, in the order the LEF lists them
proc tile::read_lef {path} {
    if {![file exists $path]} {
        error "missing cell view $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    lassign [generate::check_size $path] width height
    set pins {}
    foreach {whole name body} [regexp -all -inline {PIN\s+(\S+)\s(.*?)END\s+\1\s} $text] {
        set rects {}
        set layer ""
        set direction INOUT
        regexp {DIRECTION\s+(\S+)\s*;} $body -> direction
        foreach line [split $body \n] {
            if {[regexp {LAYER\s+(\S+)\s*;} $line -> layer]} continue
            if {[regexp {RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $line -> x1 y1 x2 y2]} {
                lappend rects [list $layer $x1 $y1 $x2 $y2]
            }
        }
        lappend pins $name [list [string tolower $direction] $rects]
    }
    if {![llength $pins]} {
        error "$path: no PIN"
    }
    return [dict create width $width height $height pins $pins]
}

proc tile::place {rect orientation x y} {
    lassign $rect layer x1 y1 x2 y2
    set pitch $template::pitch
    if {$orientation eq "FS"} {
        return [list $layer [expr {$x + $x1}] [expr {$y + $pitch - $y2}] \
                    [expr {$x + $x2}] [expr {$y + $pitch - $y1}]]
    }
    return [list $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

proc tile::first_rect {rects layer} {
    foreach rect $rects {
        if {[lindex $rect 0] eq $layer} {
            return $rect
        }
    }
    error "no $layer rectangle"
}

# Placement, top-level pins and netlist of one array
proc tile::plan {name rows build} {
    set instances {}
    set models {}
    set pins {}
    set supplies {}
    set netlist {}
    set cell_width 0
    set row_index 0
    foreach row $rows {
        lassign $row orientation names
        set x 0.0
        set y [expr {$row_index * $template::pitch}]
        set column 0
        foreach cell $names {
            set lef [read_lef [file join $build lef $cell.lef]]
            if {![file exists [file join $build schematic $cell.spice]]} {
                error "missing cell view [file join $build schematic $cell.spice]"
            }
            set instance "${cell}_${row_index}_${column}"
            lappend instances [list $cell $instance $orientation $x $y]

            set connections {}
            foreach {pin shape} [dict get $lef pins] {
                lassign $shape direction rects
                if {$pin in {VPWR VGND VNB}} {
                    set layer [expr {$pin eq "VNB" ? "met2" : "met1"}]
                    lappend supplies $pin [place [first_rect $rects $layer] $orientation $x $y]
                    lappend connections $pin
                } else {
                    set net "${pin}_${row_index}_${column}"
                    lappend pins $net [list $direction [place [first_rect $rects li1] $orientation $x $y]]
                    lappend connections $net
                }
            }
            lappend netlist "X$instance [join $connections] $cell"
            lappend models [list $cell _${row_index}_$column]
            set x [expr {$x + [dict get $lef width]}]
            incr column
        }
        set cell_width [expr {max($cell_width, $x)}]
        incr row_index
    }
    set height [expr {$row_index * $template::pitch}]
    return [dict create name $name instances $instances pins $pins supplies $supplies \
        netlist $netlist models $models width $cell_width height $height]
}

proc tile::write_netlist {plan path} {
    set ports [concat [dict keys [dict get $plan pins]] VPWR VGND VNB]
    set out [open $path w]
    puts $out "* [dict get $plan name]: written by tile/tile.tcl from its placement list"
    puts $out ".subckt [dict get $plan name] [join $ports]"
    foreach line [dict get $plan netlist] {
        puts $out $line
    }
    puts $out ".ends"
    close $out
}

# Flat Verilog model: each instance's function with its pins renamed as the
# array's pins. Power pins are left out, as in the leaf models' plain form.
proc tile::write_verilog {plan library origin path} {
    set inputs {}
    set outputs {}
    dict for {net shape} [dict get $plan pins] {
        if {[lindex $shape 0] eq "output"} {
            lappend outputs $net
        } else {
            lappend inputs $net
        }
    }
    set assignments {}
    foreach model [dict get $plan models] {
        lassign $model cell suffix
        set definition [cells::definition [dict get $library $cell function]]
        set function [regsub -all {[A-Za-z_][A-Za-z0-9_]*} [dict get $definition function] "&$suffix"]
        set output Y$suffix
        if {$output ni $outputs} {
            error "[dict get $plan name]: $cell has no output pin Y in its LEF"
        }
        foreach input [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function] {
            if {$input ni $inputs} {
                error "[dict get $plan name]: $cell's function names $input, which is no input of the array"
            }
        }
        lappend assignments "    assign $output = $function;"
    }
    set out [open $path w]
    puts $out "// [dict get $plan name], written by $origin."
    puts $out ""
    puts $out "`timescale 1ns / 1ps"
    puts $out ""
    puts $out "module [dict get $plan name] ([join [concat $inputs $outputs] {, }]);"
    puts $out "    input [join $inputs {, }];"
    puts $out "    output [join $outputs {, }];"
    puts $out ""
    puts $out [join $assignments \n]
    puts $out "endmodule"
    close $out
}

proc tile::write_magic {plan path} {
    set out [open $path w]
    set name [dict get $plan name]
    puts $out "load $name -silent"
    foreach instance [dict get $plan instances] {
        lassign $instance cell id orientation x y
        if {$orientation eq "FS"} {
            puts $out "getcell $cell v child 0 0 parent ${x}um [expr {$y + $template::pitch}]um"
        } else {
            puts $out "getcell $cell child 0 0 parent ${x}um ${y}um"
        }
        puts $out "identify $id"
    }

    # Each port is painted again in the top cell, on the subcell's own pin
    # shape, so that its label sits on metal of the top cell.
    set index 1
    foreach {net shape} [dict get $plan pins] {
        lassign $shape direction rect
        puts $out [port_commands $net $rect $index $direction signal]
        incr index
    }
    foreach supply {VPWR VGND VNB} {
        set use [expr {$supply eq "VPWR" ? "power" : "ground"}]
        foreach {pin rect} [dict get $plan supplies] {
            if {$pin eq $supply} {
                puts $out [port_commands $pin $rect $index inout $use]
            }
        }
        incr index
    }
    puts $out "property FIXED_BBOX {0 0 [expr {round([dict get $plan width] * 100)}] [expr {round([dict get $plan height] * 100)}]}"
    puts $out "property LEFclass BLOCK"
    close $out
}

proc tile::port_commands {net rect index class use} {
    lassign $rect layer x1 y1 x2 y2
    set layer [string map {li1 li} $layer]
    return [join [list \
        "box ${x1}um ${y1}um ${x2}um ${y2}um" \
        "paint $layer" \
        "label $net c $layer" \
        "port make $index" \
        "port class $class" \
        "port use $use"] \n]
}

proc tile::main {argv} {
    set library [file join $::root library.tcl]
    set build [file join $::root build]
    set placement ""
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -library { set argv [lassign $argv library] }
            -build   { set argv [lassign $argv build]; set build [file normalize $build] }
            default  { set placement $word }
        }
    }
    if {$placement eq ""} {
        error "usage: tclsh tile/tile.tcl PLACEMENT \[-library FILE\] \[-build DIR\]"
    }
    set name [file rootname [file tail $placement]]
    set cells [cells::load $library]
    set rows [read_placement $placement $cells]
    set plan [plan $name $rows $build]

    foreach folder {schematic magic mag gds lef verilog} {
        file mkdir [file join $build $folder]
    }
    write_netlist $plan [file join $build schematic $name.spice]
    write_verilog $plan $cells "tile/tile.tcl from [file tail $placement]" \
        [file join $build verilog $name.v]
    set job [file join $build magic $name.tcl]
    write_magic $plan $job
    set out [open $job a]
    puts $out "source [list [file join $::root gen layout magic.tcl]]"
    puts $out "magic_write $name [list [file join $build mag $name]] [list [file join $build gds $name.gds]] [list [file join $build lef $name.lef]]"
    puts $out "quit -noprompt"
    close $out

    # Magic finds the subcells beside the new cell in build/mag, and would
    # load an old copy of the array itself
    file delete [file join $build mag $name.mag]
    set here [pwd]
    cd [file join $build mag]
    set failed [catch {generate::run_magic $job [file join $build magic $name.log]} message]
    cd $here
    if {$failed} {
        error $message
    }
    foreach path [list [file join $build gds $name.gds] [file join $build lef $name.lef]] {
        if {![file exists $path]} {
            error "$name: magic wrote no $path"
        }
    }
    generate::stamp_lef [file join $build lef $name.lef] \
        "tile/tile.tcl from [file tail $placement] (Magic lef write)"
    puts "tiled $name"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tile::main $argv} message]} {
        puts stderr "tile: $message"
        exit 1
    }
}
