# gen/schematic.tcl -- schematic view of one cell.
#
# The schematic of a cell is its function's xschem template (xschem/TEMPLATE.sch)
# with the W, L and mult of listed instances set for the cell.  This file sets
# them with xschem's own commands in a batch run and writes the LVS-format SPICE
# netlist OUTDIR/CELL.spice, whose .subckt is named after the cell.  It writes no
# .sch anywhere: the sized schematic exists only inside the xschem run.
#
# Plain tclsh 8.6, no packages.
#
#   source gen/schematic.tcl
#   schematic::netlist dom_and2 dom_and2_x2 {
#       MPRE  {W 0.42 L 0.15 m 1}
#       MKEEP {W 0.42 L 0.9  m 1}
#       MPOUT {W 1.0  L 0.15 m 2}
#       MNOUT {W 0.42 L 0.15 m 2}
#   } build/schematic
#   ;# -> build/schematic/dom_and2_x2.spice

namespace eval schematic {
    # Project root: the folder above gen/.
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # Where the templates, their symbols and the project xschemrc live.
    variable xschem_dir [file join $root xschem]
    # The xschem executable (name on PATH or a path).
    variable xschem xschem
    # Symbol types that are not devices (they write no device line).
    variable nondevice_types {ipin opin iopin label probe launcher logo
        code code_shown netlist netlist_commands netlist_options
        architecture arch_declarations use package port_attributes
        generic noconn title show_label}
    # Device keys of the devices dict and the xschem attribute each one sets.
    variable keys {W W L L m mult}

    namespace export netlist
}

# Run xschem on TEMPLATE with the sizes of DEVICES and write OUTDIR/CELL.spice.
# Returns the path of the netlist.  Errors name the cell.
proc schematic::netlist {template cell devices outdir} {
    variable xschem_dir
    variable keys

    set sch [file join $xschem_dir $template.sch]
    set sym [file join $xschem_dir $template.sym]
    set rc  [file join $xschem_dir xschemrc]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        error "schematic $cell: bad cell name"
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $template]} {
        error "schematic $cell: bad template name \"$template\""
    }
    if {![file isfile $sch]} {
        error "schematic $cell: template $template not found ($sch)"
    }
    if {![file isfile $rc]} {
        error "schematic $cell: project xschemrc not found ($rc)"
    }

    # Check the devices dict before anything runs.
    if {[catch {dict size $devices}]} {
        error "schematic $cell: devices is not a dict"
    }
    dict for {inst sizes} $devices {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $inst]} {
            error "schematic $cell: bad instance name \"$inst\""
        }
        if {[catch {dict size $sizes}]} {
            error "schematic $cell: sizes of $inst are not a dict"
        }
        dict for {k v} $sizes {
            if {![dict exists $keys $k]} {
                error "schematic $cell: $inst has unknown key $k (known: W L m)"
            }
            if {![string is double -strict $v] || $v <= 0} {
                error "schematic $cell: $inst $k = \"$v\" is not a positive number"
            }
            if {$k eq "m" && (![string is integer -strict $v] || $v < 1)} {
                error "schematic $cell: $inst m = \"$v\" is not a positive integer"
            }
        }
    }

    set exe [auto_execok $::schematic::xschem]
    if {$exe eq ""} {
        error "schematic $cell: xschem not found (looked for \"$::schematic::xschem\" on PATH)"
    }

    # xschem keeps its settings in $HOME/.xschem and creates it (copying a
    # template xschemrc) when it is missing, which races when several cells
    # run at once.  Create it first.
    if {[info exists ::env(HOME)] && $::env(HOME) ne ""} {
        file mkdir [file join $::env(HOME) .xschem]
    }

    set outdir [file normalize $outdir]
    file mkdir $outdir
    set out    [file join $outdir $cell.spice]
    set raw    $cell.xschem.spice   ;# xschem's own netlist, in outdir
    set script [file join $outdir $cell.xschem.tcl]
    set log    [file join $outdir $cell.xschem.log]
    file delete -force $out [file join $outdir $raw] $log

    # The batch script.  Every value goes in through [list], so no quoting
    # surprises.  A Tcl error inside a --script leaves xschem's exit code at 0,
    # so the script catches everything and exits 3 itself.
    set setprops {}
    dict for {inst sizes} $devices {
        dict for {k v} $sizes {
            append setprops [list xschem setprop instance $inst [dict get $keys $k] $v fast] \n
        }
    }
    set body [string map [list \
        @SCH@ [list [file normalize $sch]] \
        @INSTS@ [list [dict keys $devices]] \
        @NONDEV@ [list $::schematic::nondevice_types] \
        @SETPROPS@ $setprops \
        @RAW@ [list $raw]] {
proc update_recent_file {args} {}  ;# keep $HOME untouched
if {[catch {
    xschem load @SCH@
    if {[xschem get instances] == 0} {error "template is empty or unreadable"}
    set devs {}
    for {set i 0} {$i < [xschem get instances]} {incr i} {
        set type [xschem getprop instance $i cell::type]
        if {$type ni @NONDEV@} {
            lappend devs [xschem getprop instance $i name]
        }
    }
    foreach inst @INSTS@ {
        if {$inst ni $devs} {error "instance $inst is not a device of the template"}
    }
@SETPROPS@
    set ::lvs_netlist 1
    set ::top_is_subckt 1
    xschem set netlist_name @RAW@
    xschem netlist
    puts "SCHEMATIC-DEVICES $devs"
    puts "SCHEMATIC-DONE"
} msg]} {
    puts "SCHEMATIC-ERROR $msg"
    exit 3
}
}]
    set f [open $script w]
    puts -nonewline $f $body
    close $f

    set cmd [list {*}$exe -x -q -r -s --rcfile [file normalize $rc] \
        -o $outdir --tcl {set bespice_listen_port {}; set undo_type memory} \
        --script $script]
    set status [catch {exec -ignorestderr -- {*}$cmd < /dev/null 2>@1} output opts]
    set f [open $log w]
    puts $f $output
    close $f
    if {$status} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set why "xschem exited with status [lindex $code 2]"
        } else {
            set why "xschem failed: $output"
        }
        if {[regexp -line {^SCHEMATIC-ERROR (.*)$} $output -> msg]} {
            append why ": $msg"
        }
        error "schematic $cell: $why (log $log)"
    }
    if {[regexp -line {^SCHEMATIC-ERROR (.*)$} $output -> msg]} {
        error "schematic $cell: $msg (log $log)"
    }
    if {![regexp -line {^SCHEMATIC-DONE$} $output]} {
        error "schematic $cell: xschem did not finish its script (log $log)"
    }
    regexp -line {^SCHEMATIC-DEVICES (.*)$} $output -> tdevs
    set rawpath [file join $outdir $raw]
    if {![file isfile $rawpath] || [file size $rawpath] == 0} {
        error "schematic $cell: xschem wrote no netlist ($rawpath, log $log)"
    }

    set f [open $rawpath r]
    set text [read $f]
    close $f

    # Rename the subckt from the template to the cell, and check it.
    set ports {}
    set found 0
    set ends 0
    set lines [list "** $cell: from xschem/$template.sch by gen/schematic.tcl (LVS format)"]
    foreach line [split [string trimright $text] \n] {
        set line [string trimright $line]
        if {[string match {\*\* sch_path:*} $line]} continue
        if {[regexp -nocase "^\\.subckt\\s+[list $template](\\s.*)?$" $line -> rest]} {
            set line ".subckt $cell[string trimright $rest]"
            set ports [regexp -all -inline {\S+} $rest]
            incr found
        } elseif {[regexp -nocase {^\.ends\M} $line]} {
            incr ends
        }
        lappend lines $line
    }
    if {$found != 1 || $ends != 1} {
        error "schematic $cell: netlist lacks one .subckt $template line and its .ends ($rawpath)"
    }

    # The port order is the symbol's pin order.
    if {[file isfile $sym]} {
        set pins [schematic::symbol_pins $sym]
        if {$pins ne $ports} {
            error "schematic $cell: subckt ports \"$ports\" differ from symbol pins \"$pins\""
        }
    }

    # One device line per device instance of the template, and every listed
    # instance with the sizes asked for.
    set devlines {}
    foreach line $lines {
        if {[regexp {^[A-Za-z]} $line]} {lappend devlines $line}
    }
    if {[llength $devlines] != [llength $tdevs]} {
        error "schematic $cell: netlist has [llength $devlines] devices, template $template has [llength $tdevs]"
    }
    dict for {inst sizes} $devices {
        set hit {}
        foreach line $devlines {
            set name [lindex [regexp -inline {^\S+} $line] 0]
            if {$name eq $inst || $name eq "X$inst"} {set hit $line; break}
        }
        if {$hit eq ""} {
            error "schematic $cell: instance $inst is missing from the netlist"
        }
        dict for {k v} $sizes {
            if {![regexp "\\s${k}=(\\S+)" $hit -> got] || $got != $v} {
                error "schematic $cell: $inst $k is not $v in the netlist: $hit"
            }
        }
    }

    set tmp $out.tmp[pid]
    set f [open $tmp w]
    puts $f [join $lines \n]
    close $f
    file rename -force $tmp $out
    file delete -force $rawpath $script $log
    return $out
}

# Pin names of an xschem symbol, in the symbol's order (that is, the order of
# its pin boxes, which is the order of @pinlist and of the .subckt ports).
proc schematic::symbol_pins {sym} {
    set f [open $sym r]
    set text [read $f]
    close $f
    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 .*\{.*\mname=(\S+)} $line -> name]} {
            lappend pins [string trimright $name "\}"]
        }
    }
    return $pins
}
