package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen datasheet.tcl]
set cases [file join $root tests cases]
set stand_in [file join $cases sta_stand_in.lib]
set clock_sdc [file join $cases sta_clock.sdc]
set hold_sdc [file join $cases sta_input_hold.sdc]
set bare_sdc [file join $cases sta_input_hold_bare.sdc]
set rise_launch [list [file join $cases sta_rise_launch.v] sta_rise_launch]
set fall_launch [list [file join $cases sta_fall_launch.v] sta_fall_launch]

proc scratch {} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        sta-[pid]-[clock microseconds]]
    file mkdir $folder
    return $folder
}

proc read_text {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

proc write_text {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

proc kit_liberty {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__ss_100C_1v60.lib]
    if {![file isfile $path]} {
        error "no kit Liberty $path"
    }
    return $path
}

# OPENSTA
# A warning counts as a failure, because OpenSTA goes on after most Liberty
# and SDC problems and would then report on what it could read.
proc sta_run {commands} {
    if {[auto_execok sta] eq ""} {
        error "sta is not on PATH"
    }
    set script [file join [scratch] run.tcl]
    write_text $script "$commands\n"
    if {[catch {exec sta -no_init -no_splash -exit $script 2>@1} output]} {
        error "sta failed: $output"
    }
    set complaints [regexp -all -inline -line {^(?:Warning|Error).*$} $output]
    if {[llength $complaints]} {
        error "sta: [join $complaints {; }]"
    }
    return $output
}

# Endpoint rows of the hold (min) or setup (max) section of a report_checks
# -format end output, as {pin required arrival slack status} sorted by pin
proc endpoint_rows {output delay_type} {
    set heading [dict get {min min_delay/hold max max_delay/setup} $delay_type]
    set lines [split $output \n]
    set start [lsearch -regexp $lines "^$heading group "]
    if {$start < 0} {
        error "no $heading section in the sta output: [string trim $output]"
    }
    set rows {}
    set position [expr {$start + 1}]
    foreach pattern {{^$} {^\s+Required\s+Actual$} {^Endpoint\s+Delay\s+Delay\s+Slack$} {^-+$}} {
        if {![regexp $pattern [lindex $lines $position]]} {
            error "unparsed line in the $heading section: '[lindex $lines $position]'"
        }
        incr position
    }
    foreach line [lrange $lines $position end] {
        if {[string trim $line] eq ""} break
        if {![regexp {^(\S+) \(\S+\)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+) \((MET|VIOLATED)\)$} \
                $line -> pin required arrival slack status]} {
            error "unparsed line in the $heading section: '$line'"
        }
        lappend rows [list $pin $required $arrival $slack $status]
    }
    if {![llength $rows]} {
        error "the $heading section has no endpoints"
    }
    return [lsort -index 0 $rows]
}

# Checks on the stand-in's data inputs for one design and its SDC files
proc input_checks {design sdc_files delay_type {liberty ""}} {
    if {$liberty eq ""} {
        set liberty $::stand_in
    }
    lassign $design netlist top
    set commands [list "read_liberty [kit_liberty]" "read_liberty $liberty" \
        "read_verilog $netlist" "link_design $top"]
    foreach file $sdc_files {
        lappend commands "read_sdc $file"
    }
    lappend commands "report_checks -path_delay $delay_type -to \[get_pins {u1/A u1/B}\] -group_path_count 4 -format end"
    return [endpoint_rows [sta_run [join $commands \n]] $delay_type]
}

# Pin, required time and status of each row
proc verdicts {rows} {
    return [lmap row $rows {list [lindex $row 0] [lindex $row 1] [lindex $row 4]}]
}

# READING
test sta-1.1 {OpenSTA reads the kit and stand-in Liberty files with no warning} -body {
    string trim [sta_run "read_liberty [kit_liberty]\nread_liberty $stand_in\nputs {read done}"]
} -result {read done}

# INPUT HOLD
# The launch is at 4 ns and arrives at 4.52 ns. The SDC line moves the hold
# check to the CLK fall at 6 ns that ends that evaluate phase.
test sta-2.1 {a rising-edge launch into a domino input violates hold with the SDC line} -body {
    verdicts [input_checks $rise_launch [list $clock_sdc $hold_sdc] min]
} -result {{u1/A 6.05 VIOLATED} {u1/B 6.05 VIOLATED}}

# A launches from sky130_fd_sc_hd__dfrtn_1 and B from dfxtp_1 behind
# clkinv_1. Both are launched by the CLK fall at 2 ns and checked against it.
test sta-2.2 {falling-edge launches meet hold with the SDC line} -body {
    verdicts [input_checks $fall_launch [list $clock_sdc $hold_sdc] min]
} -result {{u1/A 2.05 MET} {u1/B 2.05 MET}}

# This is the miss that the SDC line exists for. OpenSTA takes hold_falling
# against the CLK fall before the launching rise (2 ns against the launch at
# 4 ns), so an input that falls early in evaluate is passed.
test sta-2.3 {without the SDC line a rising-edge launch is not flagged} -body {
    verdicts [input_checks $rise_launch [list $clock_sdc] min]
} -result {{u1/A 2.05 MET} {u1/B 2.05 MET}}

test sta-2.4 {without the SDC line falling-edge launches meet hold} -body {
    verdicts [input_checks $fall_launch [list $clock_sdc] min]
} -result {{u1/A 2.05 MET} {u1/B 2.05 MET}}

# Without -rise_from the line also moves the check of paths launched by the
# CLK fall, and flags every legal input (a domino output feeding the next
# stage included).
test sta-2.5 {the SDC line without -rise_from flags falling-edge launches} -body {
    verdicts [input_checks $fall_launch [list $clock_sdc $bare_sdc] min]
} -result {{u1/A 6.05 VIOLATED} {u1/B 6.05 VIOLATED}}

test sta-2.6 {setup_rising checks a falling-edge launch against the next CLK rise} -body {
    verdicts [input_checks $fall_launch [list $clock_sdc $hold_sdc] max]
} -result {{u1/A 3.90 MET} {u1/B 3.90 MET}}

test sta-2.7 {the datasheets give the SDC line that these cases run} -body {
    expr {[datasheet::hold_line {A B} clk u1] eq [string trim [read_text $hold_sdc]]}
} -result 1

# THE COMMITTED LIBERTY
# The same designs on dom_and2_x1 of the committed slow Liberty, whose CLK
# arcs are clock edges and whose checks are characterised
proc committed {design} {
    lassign $design netlist top
    set path [file join [scratch] [file tail $netlist]]
    write_text $path [string map {dom_stand_in dom_and2_x1} [read_text $netlist]]
    return [list $path $top]
}
set committed_lib [file join $root lib diode_domino__ss_100C_1v60.lib]

proc statuses {rows} {
    return [lmap row $rows {list [lindex $row 0] [lindex $row 4]}]
}

test sta-4.1 {on the committed Liberty a rising-edge launch violates hold with the SDC line} -body {
    statuses [input_checks [committed $rise_launch] [list $clock_sdc $hold_sdc] min $committed_lib]
} -result {{u1/A VIOLATED} {u1/B VIOLATED}}

test sta-4.2 {on the committed Liberty falling-edge launches meet hold with the SDC line} -body {
    statuses [input_checks [committed $fall_launch] [list $clock_sdc $hold_sdc] min $committed_lib]
} -result {{u1/A MET} {u1/B MET}}

test sta-4.3 {on the committed Liberty a rising-edge launch is not flagged without the SDC line} -body {
    statuses [input_checks [committed $rise_launch] [list $clock_sdc] min $committed_lib]
} -result {{u1/A MET} {u1/B MET}}

# FAILURES
test sta-3.1 {a missing sta fails} -setup {
    set path $env(PATH)
    set env(PATH) [scratch]
    array unset ::auto_execs
} -body {
    input_checks $rise_launch [list $clock_sdc $hold_sdc] min
} -cleanup {
    set env(PATH) $path
    array unset ::auto_execs
} -returnCodes error -result {sta is not on PATH}

test sta-3.2 {a garbled Liberty fails} -body {
    set text [read_text $stand_in]
    set garbled [file join [scratch] garbled.lib]
    write_text $garbled [string range $text 0 [expr {[string length $text] / 2}]]
    input_checks $rise_launch [list $clock_sdc $hold_sdc] min $garbled
} -returnCodes error -match glob -result {sta failed: *garbled.lib line *}

test sta-3.3 {a Liberty warning fails} -body {
    set edited [file join [scratch] edited.lib]
    write_text $edited [string map {"timing_type : hold_falling;" "timing_type : hold_late;"} [read_text $stand_in]]
    input_checks $rise_launch [list $clock_sdc $hold_sdc] min $edited
} -returnCodes error -match glob -result {sta: Warning*}

test sta-3.4 {a report with no paths fails} -body {
    lassign $rise_launch netlist top
    set output [sta_run [join [list "read_liberty [kit_liberty]" "read_liberty $stand_in" \
        "read_verilog $netlist" "link_design $top" "read_sdc $clock_sdc" \
        "report_checks -path_delay min -to \[get_pins u1/Y\] -format end"] \n]]
    endpoint_rows $output min
} -returnCodes error -match glob -result {no min_delay/hold section in the sta output: No paths found.}

test sta-3.5 {an endpoint row that does not parse fails} -body {
    endpoint_rows [join {
        "min_delay/hold group clk"
        ""
        "                                     Required  Actual"
        "Endpoint                               Delay   Delay   Slack"
        "------------------------------------------------------------"
        "u1/A (dom_stand_in)                     6.05    4.52   -1.53 (UNKNOWN)"
    } \n] min
} -returnCodes error -result {unparsed line in the min_delay/hold section: 'u1/A (dom_stand_in)                     6.05    4.52   -1.53 (UNKNOWN)'}

test sta-3.6 {a section with no endpoints fails} -body {
    endpoint_rows [join {
        "max_delay/setup group clk"
        ""
        "                                     Required  Actual"
        "Endpoint                               Delay   Delay   Slack"
        "------------------------------------------------------------"
        ""
    } \n] max
} -returnCodes error -result {the max_delay/setup section has no endpoints}

cleanupTests
