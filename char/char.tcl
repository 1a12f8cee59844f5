#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen generate.tcl]
foreach part {corners deck results constraints liberty} {
    source [file join $root char $part.tcl]
}

namespace eval char {
    variable limits signoff/domino.limits.toml
    variable config signoff/domino.toml
    variable running 0
    variable failures {}
    variable times [dict create]   ;# wall seconds of each deck
}

proc char::models {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $path]} {
        error "no combined model library at $path"
    }
    return $path
}

# The FET models of the kit's combined library at one process: the
# parameter and model lines of the library's own section, less the bipolar,
# diode, resistor, capacitor and discrete models that no cell uses. Loading
# the whole section takes about 8 s a session, and these lines about 0.1 s.
proc char::model_lines {process {path ""}} {
    if {$path eq ""} {
        set path [models]
    }
    set folder [file dirname $path]
    set in [open $path]
    set text [split [read $in] \n]
    close $in
    set first [lsearch -regexp $text "^\\.lib\\s+$process\\s*\$"]
    set last [lsearch -regexp $text "^\\.endl\\s+$process\\s*\$"]
    if {$first < 0 || $last < $first} {
        error "$path has no section $process"
    }
    set section [lrange $text [expr {$first + 1}] [expr {$last - 1}]]
    set lines {}
    set fet 0
    foreach line $section {
        set line [string trim $line]
        if {[regexp {^\.param\s} $line]} {
            lappend lines $line
        } elseif {[regexp {^\.include\s+"?([^"\s]+)"?$} $line -> file]} {
            if {[regexp {^continuous/(parameters_\w+|models_global|models_fet)\.spice$} $file]} {
                lappend lines ".include [list [file join $folder $file]]"
                if {$file eq "continuous/models_fet.spice"} {
                    set fet 1
                }
            }
        } elseif {$line ne "" && ![string match {\**} $line]} {
            error "$path, section $process: unexpected line '$line'"
        }
    }
    if {!$fet} {
        error "$path, section $process: no FET models"
    }
    return $lines
}

# ngspice reads .spiceinit from the folder it starts in; HOME may be empty
proc char::spiceinit {folder} {
    set out [open [file join $folder .spiceinit] w]
    puts $out "set ngbehavior=hsa"
    puts $out "set ng_nomodcheck"
    puts $out "set num_threads=1"
    close $out
}

# RUNS
# Decks run in parallel, one ngspice thread each, up to the job count. A
# deck that ngspice stops on leaves a log that results::parse refuses.
# ngspice's messages go to a file of their own (NAME.err): written to the
# same file, an unbuffered note could land inside a buffered value line.
proc char::run {decks jobs} {
    variable running
    variable failures
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set failures {}
    set queue $decks
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $jobs} {
            set queue [lassign $queue deck]
            start $deck
        }
        vwait char::running
    }
    if {[llength $failures]} {
        error "ngspice failed on [join $failures {, }]"
    }
}

proc char::start {deck} {
    variable running
    variable times
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    # The shell keeps the pipe open until ngspice exits, so the end of the
    # pipe marks the end of the run and close never waits on a live job.
    set err [file rootname $deck].err
    set command [list env OMP_NUM_THREADS=1 sh -c \
        "cd [list $folder] && ngspice -b [list [file tail $deck]] > [list [file tail $log]] 2> [list [file tail $err]]"]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list char::finish $channel $deck]
    dict set times $deck [clock milliseconds]
    incr running
}

proc char::finish {channel deck} {
    variable running
    variable failures
    variable times
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "[file tail $deck] ($message)"
    }
    dict set times $deck [expr {([clock milliseconds] - [dict get $times $deck]) / 1000.0}]
    incr running -1
}

proc char::jobs {} {
    if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

# CELL FIGURES
proc char::figures {name plan info values area} {
    set figures [results::tables $info $values]
    set points [dict get $info points]
    set tables [dict create]
    foreach arc [dict keys $figures] {
        if {$arc eq "leakage"} continue
        set key [expr {[regexp {^(clock_rise|clock_fall|data_rise):} $arc] ? "delay" : "energy"}]
        dict set tables $arc [results::worst $figures $arc $key $points]
    }
    set outputs [dict keys [dict get $plan outputs]]
    set slews [dict get $info slews]
    set evaluate [results::widths $figures [lmap output $outputs {string cat clock_rise: $output}] $points $slews]
    set precharge [results::widths $figures [lmap output $outputs {string cat clock_fall: $output}] $points $slews]
    return [dict create name $name area $area outputs [dict get $plan outputs] \
        inputs [dict get $plan inputs] arcs [deck::arcs $plan] drive [dict get $plan drive] vdd [dict get $info vdd] \
        slews $slews loads [dict get $info loads] figures $figures tables $tables \
        evaluate_width $evaluate precharge_width $precharge]
}

proc char::main {argv} {
    variable limits
    variable config
    set build [file join $::root build]
    set jobs [jobs]
    set names {}
    set only {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -build  { set argv [lassign $argv build]; set build [file normalize $build] }
            -jobs   { set argv [lassign $argv jobs] }
            -corner { set argv [lassign $argv corner]; lappend only $corner }
            default { lappend names $word }
        }
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs takes a positive whole number"
    }

    set library [cells::load [file join $::root library.tcl]]
    if {![llength $names]} {
        set names [dict keys $library]
    }
    # Only the corners that the configuration gives a lib are characterised
    set corners [corners::read [file join $::root $limits]]
    set libraries [corners::libraries [file join $::root $config]]
    foreach name $libraries {
        if {$name ni [lmap corner $corners {dict get $corner name}]} {
            error "corner $name of $config is not in $limits"
        }
    }
    set corners [lmap corner $corners {expr {[dict get $corner name] in $libraries ? $corner : [continue]}}]
    if {[llength $only]} {
        set corners [lmap corner $corners {expr {[dict get $corner name] in $only ? $corner : [continue]}}]
        if {[llength $corners] != [llength $only]} {
            error "unknown corner in $only"
        }
    }
    set models [dict create]
    foreach corner $corners {
        dict set models [dict get $corner process] [model_lines [dict get $corner process]]
    }

    # DECKS
    set plans [dict create]
    set decks {}
    set infos [dict create]
    set constraint_plans [dict create]
    foreach name $names {
        if {![dict exists $library $name]} {
            error "$name: not in library.tcl"
        }
        set params [dict get $library $name]
        set definition [cells::definition [dict get $params function]]
        dict set plans $name [dict merge $definition [list drive [dict get $params drive]]]
        set netlist [file join $build extracted $name.spice]
        foreach corner $corners {
            set folder [file join $build char [dict get $corner name]]
            file mkdir $folder
            spiceinit $folder
            set deck [file join $folder $name.sp]
            foreach old [glob -nocomplain [file rootname $deck].log [file rootname $deck].slew*.log \
                    [file rootname $deck].err [file rootname $deck].slew*.err] {
                file delete -force $old
            }
            set info [deck::write $name $definition [dict get $params drive] $corner $netlist \
                [dict get $models [dict get $corner process]] $deck [cells::table_points $params]]
            dict set infos $name [dict get $corner name] $info
            foreach part [dict get $info parts] {
                lappend decks [list [lindex $part 0] [llength [lindex $part 1]]]
            }

            # Fall constraints of the data inputs, in a session of their own
            set constraint_deck [file join $folder $name.constraints.sp]
            file delete -force [file rootname $constraint_deck].log [file rootname $constraint_deck].err
            set plan [constraints::write $name $definition [dict get $params drive] $corner $netlist \
                [dict get $models [dict get $corner process]] $constraint_deck]
            dict set constraint_plans $name [dict get $corner name] $plan
            lappend decks [list $constraint_deck [llength [dict get $plan measures]]]
        }
    }

    # The sessions of the cells with the most measures start first, so that
    # the longest sessions do not queue behind the short ones, and among
    # equals the higher drives, whose larger loads run longer
    set decks [lmap entry $decks {list {*}$entry [file tail [lindex $entry 0]]}]
    set decks [lsort -decreasing -index 2 $decks]
    set decks [lmap entry [lsort -integer -decreasing -index 1 $decks] {lindex $entry 0}]
    run $decks $jobs

    # LIBERTY
    file mkdir [file join $build lib]
    foreach corner $corners {
        set corner_name [dict get $corner name]
        set cells {}
        foreach name $names {
            set info [dict get $infos $name $corner_name]
            set values [dict create]
            foreach part [dict get $info parts] {
                lassign $part deck expected
                set values [dict merge $values [results::parse [file rootname $deck].log $expected \
                    [file rootname $deck].err]]
            }
            set size [generate::check_size [file join $build lef $name.lef]]
            set area [expr {[lindex $size 0] * [lindex $size 1]}]
            set cell [figures $name [dict get $plans $name] $info $values $area]
            set plan [dict get $constraint_plans $name $corner_name]
            dict set cell constraints [constraints::values $plan \
                [results::parse [file rootname [dict get $plan path]].log [dict get $plan measures] \
                    [file rootname [dict get $plan path]].err]]
            lappend cells $cell
        }
        set path [file join $build lib ${liberty::library}__$corner_name.lib]
        liberty::write $path $corner $cells \
            "char/char.tcl from build/extracted and library.tcl"
        puts "wrote $path"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main $argv} message]} {
        puts stderr "char: $message"
        exit 1
    }
}
