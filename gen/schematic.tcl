namespace eval schematic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable xschem_dir [file join $root xschem]  ;# templates, symbols and project xschemrc
    variable xschem xschem                        ;# executable name or path

    # Symbol types that write no device line
    variable nondevice_types {ipin opin iopin label probe launcher logo
        code code_shown netlist netlist_commands netlist_options
        architecture arch_declarations use package port_attributes
        generic noconn title show_label}

    # Size keys and the xschem attribute each one sets
    variable keys {W W L L m mult}

    namespace export netlist
}

# Sized LVS netlist of one cell from its template, returns the netlist path
proc schematic::netlist {template cell devices outdir} {
    variable xschem_dir
    variable keys

    # CHECKS
    set sch [file join $xschem_dir $template.sch]
    set sym [file join $xschem_dir $template.sym]
    set rcfile [file join $xschem_dir xschemrc]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        error "schematic $cell: bad cell name"
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $template]} {
        error "schematic $cell: bad template name \"$template\""
    }
    if {![file isfile $sch]} {
        error "schematic $cell: template $template not found ($sch)"
    }
    if {![file isfile $rcfile]} {
        error "schematic $cell: project xschemrc not found ($rcfile)"
    }

    # Device sizes
    if {[catch {dict size $devices}]} {
        error "schematic $cell: devices is not a dict"
    }
    # An instance given as {omit 1} is left out of this cell's netlist
    set omitted {}
    dict for {instance sizes} $devices {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $instance]} {
            error "schematic $cell: bad instance name \"$instance\""
        }
        if {[catch {dict size $sizes}]} {
            error "schematic $cell: sizes of $instance are not a dict"
        }
        if {[dict exists $sizes omit]} {
            if {$sizes ne {omit 1}} {
                error "schematic $cell: $instance takes omit 1 alone, not \"$sizes\""
            }
            lappend omitted $instance
            continue
        }
        dict for {key value} $sizes {
            if {![dict exists $keys $key]} {
                error "schematic $cell: $instance has unknown key $key (known: W L m)"
            }
            if {![string is double -strict $value] || $value <= 0} {
                error "schematic $cell: $instance $key = \"$value\" is not a positive number"
            }
            if {$key eq "m" && (![string is integer -strict $value] || $value < 1)} {
                error "schematic $cell: $instance m = \"$value\" is not a positive integer"
            }
        }
    }

    set executable [auto_execok $::schematic::xschem]
    if {$executable eq ""} {
        error "schematic $cell: xschem not found (looked for \"$::schematic::xschem\" on PATH)"
    }

    # xschem creates $HOME/.xschem on first use, and parallel runs race to do
    # it. Create the folder before any run starts.
    if {[info exists ::env(HOME)] && $::env(HOME) ne ""} {
        file mkdir [file join $::env(HOME) .xschem]
    }

    # Output paths
    set outdir [file normalize $outdir]
    file mkdir $outdir
    set out [file join $outdir $cell.spice]
    set xschem_netlist $cell.xschem.spice
    set script [file join $outdir $cell.xschem.tcl]
    set log [file join $outdir $cell.xschem.log]
    file delete -force $out [file join $outdir $xschem_netlist] $log

    # BATCH SCRIPT
    # xschem exits 0 even when its --script raises a Tcl error. The script
    # catches every error and exits 3 instead.
    set setprop_lines {}
    dict for {instance sizes} $devices {
        if {$instance in $omitted} {
            append setprop_lines [list xschem setprop instance $instance spice_ignore true fast] \n
            continue
        }
        dict for {key value} $sizes {
            append setprop_lines [list xschem setprop instance $instance [dict get $keys $key] $value fast] \n
        }
    }
    set body [string map [list \
        @SCH@ [list [file normalize $sch]] \
        @INSTANCES@ [list [dict keys $devices]] \
        @NONDEVICE@ [list $::schematic::nondevice_types] \
        @SETPROPS@ $setprop_lines \
        @NETLIST@ [list $xschem_netlist]] {
proc update_recent_file {args} {}  ;# keeps the recent-file list out of $HOME/.xschem
if {[catch {
    xschem load @SCH@
    if {[xschem get instances] == 0} {error "template is empty or unreadable"}
    set devices {}
    for {set i 0} {$i < [xschem get instances]} {incr i} {
        set type [xschem getprop instance $i cell::type]
        if {$type ni @NONDEVICE@} {
            lappend devices [xschem getprop instance $i name]
        }
    }
    foreach instance @INSTANCES@ {
        if {$instance ni $devices} {error "instance $instance is not a device of the template"}
    }
@SETPROPS@
    set ::lvs_netlist 1
    set ::top_is_subckt 1
    xschem set netlist_name @NETLIST@
    xschem netlist
    puts "SCHEMATIC-DEVICES $devices"
    puts "SCHEMATIC-DONE"
} message]} {
    puts "SCHEMATIC-ERROR $message"
    exit 3
}
}]
    set channel [open $script w]
    puts -nonewline $channel $body
    close $channel

    # RUN
    # The kit's xschemrc opens TCP port 2022 for bespice, which parallel runs
    # would fight over, so the port is cleared. Undo is kept in memory because
    # runs started within one second of each other can otherwise exit 1.
    set command [list {*}$executable -x -q -r -s --rcfile [file normalize $rcfile] \
        -o $outdir --tcl {set bespice_listen_port {}; set undo_type memory} \
        --script $script]
    set status [catch {exec -ignorestderr -- {*}$command < /dev/null 2>@1} output options]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set reason "xschem exited with status [lindex $code 2]"
        } else {
            set reason "xschem failed: $output"
        }
        if {[regexp -line {^SCHEMATIC-ERROR (.*)$} $output -> message]} {
            append reason ": $message"
        }
        error "schematic $cell: $reason (log $log)"
    }
    if {[regexp -line {^SCHEMATIC-ERROR (.*)$} $output -> message]} {
        error "schematic $cell: $message (log $log)"
    }
    if {![regexp -line {^SCHEMATIC-DONE$} $output]} {
        error "schematic $cell: xschem did not finish its script (log $log)"
    }
    if {![regexp -line {^SCHEMATIC-DEVICES (.*)$} $output -> template_devices]} {
        error "schematic $cell: xschem listed no devices (log $log)"
    }
    set xschem_path [file join $outdir $xschem_netlist]
    if {![file isfile $xschem_path] || [file size $xschem_path] == 0} {
        error "schematic $cell: xschem wrote no netlist ($xschem_path, log $log)"
    }

    set channel [open $xschem_path r]
    set text [read $channel]
    close $channel

    # NETLIST
    # Subckt renamed to the cell
    set ports {}
    set subckt_count 0
    set ends_count 0
    set lines [list "** $cell: from xschem/$template.sch by gen/schematic.tcl (LVS format)"]
    foreach line [split [string trimright $text] \n] {
        set line [string trimright $line]
        if {[string match {\*\* sch_path:*} $line]} continue
        if {[regexp -nocase "^\\.subckt\\s+[list $template](\\s.*)?$" $line -> rest]} {
            set line ".subckt $cell[string trimright $rest]"
            set ports [regexp -all -inline {\S+} $rest]
            incr subckt_count
        } elseif {[regexp -nocase {^\.ends\M} $line]} {
            incr ends_count
        }
        lappend lines $line
    }
    if {$subckt_count != 1 || $ends_count != 1} {
        error "schematic $cell: netlist lacks one .subckt $template line and its .ends ($xschem_path)"
    }

    # Port order against the symbol
    if {![file isfile $sym]} {
        error "schematic $cell: symbol $template.sym not found ($sym)"
    }
    set pins [schematic::symbol_pins $sym]
    if {$pins ne $ports} {
        error "schematic $cell: subckt ports \"$ports\" differ from symbol pins \"$pins\""
    }

    # Device count and sizes
    set device_lines {}
    foreach line $lines {
        if {[regexp {^[A-Za-z]} $line]} {lappend device_lines $line}
    }
    # A device left unnamed would keep its drawn default size
    foreach instance $template_devices {
        if {![dict exists $devices $instance]} {
            error "schematic $cell: template device $instance is neither sized nor left out"
        }
    }
    set expected [expr {[llength $template_devices] - [llength $omitted]}]
    if {[llength $device_lines] != $expected} {
        error "schematic $cell: netlist has [llength $device_lines] devices, template $template has [llength $template_devices] with [llength $omitted] left out"
    }
    dict for {instance sizes} $devices {
        if {$instance in $omitted} {
            if {[lsearch -regexp $device_lines "^X?$instance\\s"] >= 0} {
                error "schematic $cell: instance $instance is still in the netlist"
            }
            continue
        }
        set match {}
        foreach line $device_lines {
            set name [lindex [regexp -inline {^\S+} $line] 0]
            if {$name eq $instance || $name eq "X$instance"} {set match $line; break}
        }
        if {$match eq ""} {
            error "schematic $cell: instance $instance is missing from the netlist"
        }
        dict for {key value} $sizes {
            if {![regexp "\\s${key}=(\\S+)" $match -> actual] || $actual != $value} {
                error "schematic $cell: $instance $key is not $value in the netlist: $match"
            }
        }
    }

    # Write and clean up
    set partial $out.tmp[pid]
    set channel [open $partial w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $partial $out
    file delete -force $xschem_path $script $log
    return $out
}

# Pin names in the order of the symbol's pin boxes, which is the .subckt port order
proc schematic::symbol_pins {sym} {
    set channel [open $sym r]
    set text [read $channel]
    close $channel
    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 .*\{.*\mname=(\S+)} $line -> name]} {
            lappend pins [string trimright $name "\}"]
        }
    }
    return $pins
}
