#!/usr/bin/env tclsh

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root char char.tcl]

namespace eval sizing {
    variable phase 2.0          ;# ns, precharge and evaluate
    variable edge 0.05          ;# ns, CLK and input edges
    variable input_delay 0.1    ;# ns after a CLK edge
    variable late_delay 1.0     ;# ns after CLK rises
    variable glitch_start 0.45  ;# ns after CLK reaches VPWR
    variable target 0.9         ;# of VPWR on Y, where the contention delay ends
    variable loads {x1 2 x2 4 x4 8}   ;# fF on Y
    # Sharing runs each pair three ways. The late kind raises the second state
    # 1 ns into evaluate, after the CLK coupling on the dynamic node has bled
    # off, and droops more than the rise kind.
    variable kinds {rise late set}
    variable lengths {0.15 0.18}      ;# evaluate lengths on the layout grid
    variable most_jobs 3
    variable most_instances 48        ;# per deck, so that a session takes a few minutes
}

# VECTORS
# A state is a dict of input values with CLK high. Its label is its bits in
# input order.
proc sizing::label {inputs state} {
    return [join [lmap input $inputs {dict get $state $input}] ""]
}

proc sizing::output {function state} {
    return [cells::evaluate $function [dict merge {CLK 1} $state]]
}

proc sizing::check_function {function inputs} {
    set low [dict create]
    foreach input $inputs {
        dict set low $input 0
    }
    if {[output $function $low]} {
        error "function '$function' is true with every input low"
    }
}

proc sizing::glitch_vectors {function inputs} {
    check_function $function $inputs
    return [lmap state [cells::states $inputs] {
        expr {[output $function $state] ? [continue] : $state}
    }]
}

# Each state that makes Y true and that any one high input, cleared, makes
# false. Returned as the list of its high inputs.
proc sizing::contention_vectors {function inputs} {
    check_function $function $inputs
    set vectors {}
    foreach state [cells::states $inputs] {
        if {![output $function $state]} continue
        set high [lmap input $inputs {expr {[dict get $state $input] ? $input : [continue]}}]
        set minimal 1
        foreach input $high {
            if {[output $function [dict set state $input 0]]} {
                set minimal 0
            }
            dict set state $input 1
        }
        if {$minimal} {
            lappend vectors $high
        }
    }
    return $vectors
}

proc sizing::sharing_pairs {function inputs} {
    set seconds [glitch_vectors $function $inputs]
    set pairs {}
    foreach first [cells::states $inputs] {
        foreach second $seconds {
            lappend pairs [list $first $second]
        }
    }
    return $pairs
}

# LIMITS
# The [[spec]] tables of the limits file, as name -> {name N max M at {key value ...}}
proc sizing::read_specs {path} {
    if {![file isfile $path]} {
        error "no limits file $path"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in

    set specs [dict create]
    set current ""
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {(^|\s)#.*$} $line ""]]
        if {[string index $text 0] eq "\["} {
            set specs [keep_spec $specs $current]
            set current [expr {$text eq "\[\[spec\]\]" ? [dict create at {}] : ""}]
            continue
        }
        if {$current eq "" || $text eq ""} continue
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $text -> key value]} {
            error "$path line $number does not parse: $line"
        }
        switch -- $key {
            name - max {
                regexp {^"([^"]*)"$} $value -> value
                dict set current $key $value
            }
            at {
                if {![regexp {^\{(.*)\}$} $value -> body]} {
                    error "$path line $number: 'at' is not an inline table: $value"
                }
                foreach pair [split $body ,] {
                    if {![regexp {^\s*([A-Za-z_]+)\s*=\s*(\S+)\s*$} $pair -> name amount]} {
                        error "$path line $number: 'at' entry does not parse: $pair"
                    }
                    dict set current at $name $amount
                }
            }
        }
    }
    return [keep_spec $specs $current]
}

proc sizing::keep_spec {specs spec} {
    if {$spec ne "" && [dict exists $spec name]} {
        dict set specs [dict get $spec name] $spec
    }
    return $specs
}

proc sizing::limits {path} {
    set specs [read_specs $path]
    set limits [dict create]
    foreach {row name keys} {
        glitch glitch_droop {glitch_pct glitch_ps edge_ps}
        sharing sharing_droop {}
        contention contention_delay {vgnd}
    } {
        if {![dict exists $specs $name max]} {
            error "$path has no $name with a max"
        }
        set values [list $row [dict get $specs $name max]]
        foreach key $keys {
            if {![dict exists $specs $name at $key]} {
                error "$path: $name has no '$key' in its 'at' table"
            }
            lappend values $key [dict get $specs $name at $key]
        }
        foreach {key value} $values {
            if {![string is double -strict $value]} {
                error "$path: $name $key is not a number: $value"
            }
            dict set limits $key $value
        }
    }
    return $limits
}

# EXTRACTED NETLISTS
proc sizing::read_netlist {path name inputs} {
    if {![file isfile $path]} {
        error "$name: no extracted netlist $path (run signoff extract signoff/domino.toml $name)"
    }
    set in [open $path]
    set text [read $in]
    close $in

    set ports [concat $inputs CLK Y VPWR VGND VNB]
    if {![regexp -line {^\.subckt\s+(\S+)\s+(.*)$} $text -> subckt found]} {
        error "$path: no .subckt line"
    }
    if {$subckt ne $name} {
        error "$path: subcircuit is $subckt, not $name"
    }
    if {[string trim $found] ne $ports} {
        error "$path: ports are '[string trim $found]', expected '$ports'"
    }
    if {[regexp -line {^\+} $text]} {
        error "$path: continuation lines are not read"
    }
    if {![regexp {\ydynamic\y} $text]} {
        error "$path: no net named dynamic"
    }
    return $text
}

proc sizing::device {line} {
    if {![regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)\s} $line \
            -> instance drain gate source bulk model]} {
        return ""
    }
    return [dict create instance $instance drain $drain gate $gate source $source model $model]
}

proc sizing::is_keeper {device} {
    if {[dict get $device model] ne "pfet_01v8" || [dict get $device gate] ne "Y"} {
        return 0
    }
    set ends [lsort [list [dict get $device drain] [dict get $device source]]]
    return [expr {$ends eq {VPWR dynamic}}]
}

proc sizing::is_evaluate {device} {
    return [expr {[dict get $device model] eq "nfet_01v8_lvt" && [dict get $device gate] ne "CLK"}]
}

proc sizing::keeper_size {text path} {
    set found {}
    foreach line [split $text \n] {
        set device [device $line]
        if {$device ne "" && [is_keeper $device]} {
            regexp {\sw=(\S+)} $line -> width
            regexp {\sl=(\S+)} $line -> length
            lappend found [list $width $length]
        }
    }
    if {[llength $found] != 1} {
        error "$path: [llength $found] keepers (pfet_01v8, gate Y, drain dynamic), expected one"
    }
    return [lindex $found 0]
}

# A copy of an extracted subcircuit under a new name, with the keeper's W and
# L and optionally the evaluate devices' L replaced. Junction areas stay as drawn.
proc sizing::copy {text name copy width length {l_eval ""}} {
    set keepers 0
    set lines {}
    foreach line [split [string trimright $text] \n] {
        if {[regexp {^\.subckt\s+} $line]} {
            set line [regsub {^(\.subckt\s+)\S+} $line "\\1$copy"]
        } elseif {[regexp {^\.ends} $line]} {
            set line ".ends $copy"
        } else {
            set device [device $line]
            if {$device ne "" && [is_keeper $device]} {
                set line [regsub {\sw=\S+} $line " w=$width"]
                set line [regsub {\sl=\S+} $line " l=$length"]
                incr keepers
            } elseif {$device ne "" && $l_eval ne "" && [is_evaluate $device]} {
                set line [regsub {\sl=\S+} $line " l=$l_eval"]
            }
        }
        lappend lines $line
    }
    if {$keepers != 1} {
        error "$name: $keepers keepers found in the extracted netlist, expected one"
    }
    return "[join $lines \n]\n"
}

proc sizing::evaluate_lengths {text} {
    set lengths {}
    foreach line [split $text \n] {
        set device [device $line]
        if {$device ne "" && [is_evaluate $device] && [regexp {\sl=(\S+)} $line -> length]} {
            lappend lengths $length
        }
    }
    return [lsort -unique -real $lengths]
}

# Keeper W/L of a cell at another ratio, from the generator's own plan
proc sizing::planned_keeper {name params ratio l_eval} {
    dict set params keeper_ratio $ratio
    if {$l_eval ne ""} {
        dict set params l_eval $l_eval
    }
    set plan [cells::plan $name $params]
    return [list [dict get $plan w_keep] [dict get $plan l_keep]]
}

proc sizing::tag {ratio} {
    return r[string map {. p} $ratio]
}

# WAVEFORMS
proc sizing::ns {time} {
    return [format %.6g $time]n
}

proc sizing::level {fraction} {
    if {$fraction == 0} {
        return 0
    }
    if {$fraction == 1} {
        return "{vdd}"
    }
    return "{[format %g $fraction]*vdd}"
}

# levels is a list of {time fraction}: from each time (ns) the source moves to
# that fraction of VDD over one edge
proc sizing::pwl {levels {slope ""}} {
    variable edge
    if {$slope eq ""} {
        set slope $edge
    }
    set points [list 0 0]
    set previous 0
    set free 0
    foreach pair $levels {
        lassign $pair time fraction
        if {$fraction == $previous} continue
        if {$time < $free - 1e-9} {
            error "an edge at $time ns overlaps the edge before it"
        }
        lappend points [ns $time] [level $previous] [ns [expr {$time + $slope}]] [level $fraction]
        set previous $fraction
        set free [expr {$time + $slope}]
    }
    return "PWL([join $points])"
}

proc sizing::clock_wave {cycles} {
    variable phase
    set levels {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set start [expr {(2 * $cycle + 1) * $phase}]
        lappend levels [list $start 1] [list [expr {$start + $phase}] 0]
    }
    return [pwl $levels]
}

proc sizing::pulse {limits} {
    variable phase
    variable edge
    variable glitch_start
    set start [expr {$phase + $edge + $glitch_start}]
    set slope [expr {[dict get $limits edge_ps] / 1000.0}]
    set end [expr {$start + $slope + [dict get $limits glitch_ps] / 1000.0}]
    return [pwl [list [list $start [expr {[dict get $limits glitch_pct] / 100.0}]] [list $end 0]] $slope]
}

# One input of a sharing pair, from its value in the first and second state
proc sizing::sharing_input {kind first second} {
    variable phase
    variable input_delay
    variable late_delay
    set delay $input_delay
    switch -- $kind {
        rise {
            set levels [list [list [expr {$phase + $delay}] $first] [list [expr {2 * $phase + $delay}] 0] \
                [list [expr {3 * $phase + $delay}] $second]]
        }
        late {
            set levels [list [list [expr {$phase + $delay}] $first] [list [expr {2 * $phase + $delay}] 0] \
                [list [expr {3 * $phase + $late_delay}] $second]]
        }
        set {
            set levels [list [list $delay $first] [list [expr {2 * $phase + $delay}] $second]]
        }
        default {
            error "unknown sharing kind '$kind'"
        }
    }
    lappend levels [list [expr {4 * $phase + $delay}] 0]
    return [pwl $levels]
}

# CASES
# One instance of a cell each. nodes lists the nets on its inputs in order.
proc sizing::cases {row function inputs drive ratio subckt} {
    variable kinds
    set prefix ${row}_${drive}_[tag $ratio]
    set cases {}
    switch -- $row {
        glitch {
            foreach state [glitch_vectors $function $inputs] {
                set label [label $inputs $state]
                lappend cases [dict create row glitch drive $drive ratio $ratio subckt $subckt \
                    name ${prefix}_$label vector $label vgnd 0 \
                    nodes [lmap input $inputs {expr {[dict get $state $input] ? "vpwr" : "pulse"}}]]
            }
        }
        contention {
            foreach high [contention_vectors $function $inputs] {
                set label [join [lmap input $inputs {expr {$input in $high}}] ""]
                lappend cases [dict create row contention drive $drive ratio $ratio subckt $subckt \
                    name ${prefix}_$label vector $label vgnd vgndhigh \
                    nodes [lmap input $inputs {expr {$input in $high ? "vpwr" : "0"}}]]
            }
        }
        sharing {
            foreach kind $kinds {
                foreach pair [sharing_pairs $function $inputs] {
                    lassign $pair first second
                    set labels [list [label $inputs $first] [label $inputs $second]]
                    set nodes {}
                    foreach input $inputs {
                        set bits [dict get $first $input][dict get $second $input]
                        lappend nodes [expr {$bits eq "00" ? "0" : "share_${kind}_$bits"}]
                    }
                    lappend cases [dict create row sharing drive $drive ratio $ratio subckt $subckt \
                        name ${prefix}_${kind}_[join $labels _] vector "[join $labels { to }] $kind" \
                        vgnd 0 nodes $nodes]
                }
            }
        }
        default {
            error "unknown row '$row'"
        }
    }
    return $cases
}

# DECKS
# A deck for one corner (mode run), or the same deck for any corner with the
# placeholders PDK_ROOT, EXTRACTED and CORNER (mode template).
proc sizing::deck {title cases includes corners mode limits {models ""}} {
    variable phase
    variable loads
    variable target

    set rows [lsort -unique [lmap case $cases {dict get $case row}]]
    set cycles [expr {"sharing" in $rows ? 2 : 1}]
    set stop [expr {2 * $cycles * $phase + 0.2}]

    # HEADER
    set lines [list $title]
    if {$mode eq "template"} {
        lappend lines "* Written by doc/sizing/cases.tcl on the extracted cells. The model section (tt, ss or sf) also sets VPWR and the temperature."
        lappend lines "" ".lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER"
        foreach include $includes {
            lappend lines ".include EXTRACTED/[file tail $include]"
        }
        set vdd [dict get [lindex $corners 0] vdd]
    } else {
        set corner [lindex $corners 0]
        set vdd [dict get $corner vdd]
        lappend lines "" ".lib $models [dict get $corner process]" ".temp [dict get $corner temp]"
        foreach include $includes {
            lappend lines ".include $include"
        }
    }
    lappend lines "" ".param vdd = $vdd"

    # SOURCES
    set nets [lsort -unique [concat {*}[lmap case $cases {dict get $case nodes}]]]
    lappend lines "" "* SUPPLIES" "VPWR vpwr 0 {vdd}"
    if {"contention" in $rows} {
        lappend lines "VGNDHIGH vgndhigh 0 [dict get $limits vgnd]"
    }
    lappend lines "" "* CLOCK" "VCLK clk 0 [clock_wave $cycles]"
    if {"pulse" in $nets} {
        lappend lines "" "* GLITCH" "VPULSE pulse 0 [pulse $limits]"
    }
    set shared [lmap net $nets {expr {[string match share_* $net] ? $net : [continue]}}]
    if {[llength $shared]} {
        lappend lines "" "* SHARING INPUTS" \
            "* Named by kind and by the input's value in the first and the second state."
        foreach net $shared {
            lassign [split $net _] - kind bits
            lappend lines "V[string toupper $net] $net 0 [sharing_input $kind [string index $bits 0] [string index $bits 1]]"
        }
    }

    # INSTANCES
    set group ""
    foreach case $cases {
        dict with case {
            if {"$drive $ratio" ne $group} {
                set group "$drive $ratio"
                lappend lines "" "* [string toupper $drive] AT KEEPER RATIO $ratio"
            }
            lappend lines "X$name [join $nodes] clk y_$name vpwr $vgnd 0 $subckt" \
                "C$name y_$name 0 [dict get $loads $drive]f"
        }
    }

    # MEASURES
    lappend lines "" ".control"
    if {$mode eq "template"} {
        lappend lines "set corner = CORNER"
        foreach corner $corners {
            lappend lines "strcmp other \$corner \"[dict get $corner process]\"" "if \$other = 0" \
                "  set vdd = [dict get $corner vdd]" "  set temperature = [dict get $corner temp]" "end"
        }
        lappend lines "alterparam vdd = \$vdd" "reset" "option temp = \$temperature"
    } else {
        lappend lines "set vdd = $vdd"
    }
    lappend lines "" "tran 1p [ns $stop] 0 2p" ""
    set measures {}
    set optional {}
    foreach case $cases {
        dict with case {
            switch -- $row {
                glitch - sharing {
                    set from [expr {$row eq "glitch" ? $phase : 3 * $phase}]
                    lappend lines "meas tran low_$name min v(x$name.dynamic) from=[ns $from] to=[ns [expr {$from + $phase}]]"
                    lappend measures low_$name
                }
                contention {
                    lappend lines "meas tran delay_$name trig v(clk) val=\$vdd/2 rise=1 targ v(y_$name) val=$target*\$vdd rise=1" \
                        "meas tran top_$name max v(y_$name) from=[ns $phase] to=[ns [expr {2 * $phase}]]"
                    lappend measures delay_$name top_$name
                    lappend optional delay_$name
                }
            }
        }
    }
    lappend lines "" "echo \"deck done\"" ".endc" "" ".end"
    return [dict create text "[join $lines \n]\n" measures $measures optional $optional]
}

proc sizing::write {path text} {
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

# LOGS
# Every expected "name = value" of an ngspice log, each exactly once and a
# finite number. A measure of the optional list may fail instead (ngspice
# prints "Error: measure NAME ..."), and is then returned as "failed". Any
# other error line, a missing value or a log that stops early is an error.
proc sizing::parse {path expected {optional {}}} {
    if {![file isfile $path]} {
        error "no ngspice log $path"
    }
    set in [open $path]
    set text [read $in]
    close $in

    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error:\s*measure\s+(\S+)\s} $line -> name] && $name in $optional} {
            if {[dict exists $values $name]} {
                error "$path: $name is given twice"
            }
            dict set values $name failed
            continue
        }
        if {[regexp -nocase {^\s*(error|fatal)\y|aborted|timestep too small} $line]} {
            error "$path: ngspice reports: [string trim $line]"
        }
    }
    if {![regexp -line {^deck done$} $text]} {
        error "$path: ngspice stopped before the end of the deck"
    }

    foreach line [split $text \n] {
        if {![regexp {^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} continue
        if {$name ni $expected} continue
        if {[dict exists $values $name]} {
            error "$path: $name is given twice"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
                || [catch {expr {double($value)}} number] || abs($number) > 1e30} {
            error "$path: $name is not a finite number: '$value'"
        }
        dict set values $name $value
    }
    foreach name $expected {
        if {![dict exists $values $name]} {
            error "$path: no value for $name (a measure that failed or a line that did not parse)"
        }
    }
    return $values
}

# FIGURES
proc sizing::droop {low vdd} {
    return [expr {100.0 * ($vdd - $low) / $vdd}]
}

# CLK to Y in ns, or "no evaluation" when Y stays under its target through the
# evaluate phase. A failed delay with Y above its target is an error.
proc sizing::contention_delay {name delay top vdd} {
    variable phase
    variable target
    set reached [expr {$top >= $target * $vdd}]
    if {$delay eq "failed"} {
        if {$reached} {
            error "contention case $name: the delay measure failed, but Y reached $top V"
        }
        return "no evaluation"
    }
    if {$delay <= 0} {
        error "contention case $name: Y crossed its target before CLK rose ($delay s)"
    }
    if {!$reached || $delay * 1e9 > $phase} {
        return "no evaluation"
    }
    return [expr {$delay * 1e9}]
}

# The worst of a list of {vector value}: the greatest value, with "no
# evaluation" above any number. The first one wins a tie.
proc sizing::worst {entries} {
    if {![llength $entries]} {
        error "no cases to choose from"
    }
    set best [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        set value [lindex $entry 1]
        set held [lindex $best 1]
        if {$held eq "no evaluation"} continue
        if {$value eq "no evaluation" || $value > $held} {
            set best $entry
        }
    }
    return $best
}

proc sizing::margin {row value limits} {
    if {$value eq "no evaluation"} {
        return "none"
    }
    return [expr {[dict get $limits $row] - $value}]
}

proc sizing::show {row value} {
    if {![string is double -strict $value]} {
        return $value
    }
    return [format [expr {$row eq "contention" ? "%.3f" : "%.2f"}] $value]
}

proc sizing::figures {deck values vdd} {
    set figures {}
    foreach case [dict get $deck cases] {
        dict with case {
            if {$row eq "contention"} {
                set value [contention_delay $name [dict get $values delay_$name] [dict get $values top_$name] $vdd]
            } else {
                set value [droop [dict get $values low_$name] $vdd]
            }
        }
        lappend figures [dict merge $case [dict create corner [dict get $deck corner] value $value]]
    }
    return $figures
}

# REPORT
proc sizing::report {figures limits inputs keepers corners drives} {
    set names {glitch glitch_droop sharing sharing_droop contention contention_delay}
    set units {glitch "% of VDD" sharing "% of VDD" contention ns}
    set headings {glitch "droop (%)" sharing "droop (%)" contention "CLK to Y (ns)"}
    set lines {}
    set worst [dict create]
    foreach row {glitch sharing contention} {
        set rows [lmap figure $figures {expr {[dict get $figure row] eq $row ? $figure : [continue]}}]
        if {![llength $rows]} continue
        lappend lines "### [dict get $names $row] (limit [dict get $limits $row] [dict get $units $row])" ""
        lappend lines "| drive | corner | keeper ratio | keeper W/L (um) | [dict get $headings $row] | vector ([join $inputs { }]) | margin |"
        lappend lines "|---|---|---|---|---|---|---|"
        foreach drive $drives {
            foreach corner $corners {
                set ratios [lsort -unique -real [lmap figure $rows {
                    expr {[dict get $figure drive] eq $drive && [dict get $figure corner] eq $corner ? [dict get $figure ratio] : [continue]}
                }]]
                foreach ratio $ratios {
                    set entries [lmap figure $rows {
                        expr {[dict get $figure drive] eq $drive && [dict get $figure corner] eq $corner
                              && [dict get $figure ratio] == $ratio ? [list [dict get $figure vector] [dict get $figure value]] : [continue]}
                    }]
                    lassign [worst $entries] vector value
                    set margin [margin $row $value $limits]
                    dict set worst $drive $ratio $row $corner [list $vector $value $margin]
                    lappend lines "| $drive | $corner | $ratio | [join [dict get $keepers $drive $ratio] /] | [show $row $value] | $vector | [show $row $margin] |"
                }
            }
        }
        lappend lines ""
    }

    # SUMMARY
    lappend lines "### Summary" ""
    foreach drive $drives {
        if {![dict exists $worst $drive]} continue
        foreach ratio [lsort -real [dict keys [dict get $worst $drive]]] {
            set parts {}
            set passes 1
            foreach row {glitch sharing contention} {
                if {![dict exists $worst $drive $ratio $row]} continue
                set entries {}
                dict for {corner entry} [dict get $worst $drive $ratio $row] {
                    lappend entries [list $corner [lindex $entry 1] [lindex $entry 2]]
                }
                lassign [worst $entries] corner value margin
                if {$margin eq "none" || $margin < 0} {
                    set passes 0
                }
                set unit [expr {$row eq "contention" ? " ns" : " %"}]
                if {$value eq "no evaluation"} {
                    set unit ""
                }
                lappend parts "$row [show $row $value]$unit at $corner (margin [show $row $margin])"
            }
            set verdict [expr {$passes ? "passes" : "fails"}]
            lappend lines "- $drive at keeper ratio $ratio ([join [dict get $keepers $drive $ratio] /]) $verdict: [join $parts {, }]."
        }
    }
    return [join $lines \n]
}

# Decks of at most most_instances cases each, as {label cases includes corner}
proc sizing::parts {label cases includes corner} {
    variable most_instances
    set count [expr {([llength $cases] + $most_instances - 1) / $most_instances}]
    if {$count == 0} {
        return {}
    }
    if {$count == 1} {
        return [list [list $label $cases $includes $corner]]
    }
    set size [expr {([llength $cases] + $count - 1) / $count}]
    set decks {}
    for {set part 0} {$part < $count} {incr part} {
        set first [expr {$part * $size}]
        lappend decks [list ${label}_[expr {$part + 1}] [lrange $cases $first [expr {$first + $size - 1}]] $includes $corner]
    }
    return $decks
}

# MAIN
proc sizing::options {argv} {
    set options [dict create function "" extracted build/extracted out "" ratios {} chosen "" \
        l_eval "" deck 0 jobs $sizing::most_jobs library library.tcl limits signoff/domino.limits.toml]
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -deck {
                dict set options deck 1
            }
            -ratios {
                # Accepts -ratios "0.2 0.3" as well as -ratios {0.2 0.3} typed in a shell,
                # which arrives as the words "{0.2" and "0.3}"
                set words {}
                while {[llength $argv] && ![regexp {^-[a-z]} [lindex $argv 0]]} {
                    set argv [lassign $argv value]
                    lappend words $value
                }
                dict set options ratios [regexp -all -inline {[^\s{},]+} [join $words]]
                if {![llength [dict get $options ratios]]} {
                    error "-ratios takes a list of keeper ratios"
                }
            }
            -function - -extracted - -out - -chosen - -l_eval - -jobs - -library - -limits {
                if {![llength $argv]} {
                    error "$word takes a value"
                }
                set argv [lassign $argv value]
                dict set options [string range $word 1 end] $value
            }
            default {
                error "unknown option '$word'"
            }
        }
    }
    dict with options {}
    if {$function eq ""} {
        error "usage: tclsh doc/sizing/cases.tcl -function NAME \[-ratios LIST\] \[-chosen RATIO|library\] \[-l_eval LENGTH\] \[-deck\] \[-extracted FOLDER\] \[-out FOLDER\] \[-jobs N\]"
    }
    if {![llength $ratios] && $chosen eq ""} {
        error "nothing to run: give -ratios, -chosen or both"
    }
    foreach ratio [concat $ratios [expr {$chosen eq "library" ? {} : $chosen}]] {
        if {![cells::is_number $ratio]} {
            error "keeper ratio '$ratio' is not a positive number"
        }
    }
    if {$l_eval ne "" && $l_eval ni $sizing::lengths} {
        error "-l_eval takes one of $sizing::lengths, the lengths the layout grid allows"
    }
    if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > $sizing::most_jobs} {
        error "-jobs takes 1 to $sizing::most_jobs"
    }
    if {$deck && $chosen eq ""} {
        error "-deck needs -chosen"
    }
    if {$out eq ""} {
        dict set options out [file join build sizing $function]
    }
    return $options
}

proc sizing::main {argv} {
    set options [options $argv]
    dict with options {}
    set out [file normalize $out]

    # FUNCTION AND CELLS
    if {![dict exists $cells::functions $function]} {
        error "unknown function '$function' (gen/cells.tcl has [join [dict keys $cells::functions] {, }])"
    }
    set definition [dict get $cells::functions $function]
    set inputs [dict get $definition inputs]
    set logic [dict get $definition function]
    set template [dict get $definition template]
    set library [cells::load $library]
    set members [dict create]
    dict for {name params} $library {
        if {[dict get $params function] eq $function} {
            dict set members [dict get $params drive] $name
        }
    }
    set drives [lmap drive [dict keys $cells::drives] {expr {[dict exists $members $drive] ? $drive : [continue]}}]
    if {![llength $drives]} {
        error "library.tcl has no cell of function $function"
    }

    set corners [corners::read $limits]
    set limits [sizing::limits $limits]
    set models [char::models]
    set by_process [dict create]
    foreach corner $corners {
        dict set by_process [dict get $corner process] $corner
    }
    foreach process {sf ss} {
        if {![dict exists $by_process $process]} {
            error "the limits file has no $process corner"
        }
    }

    # KEEPER COPIES
    # "-chosen library" takes each drive's own ratio from library.tcl
    set chosen_of [dict create]
    foreach drive $drives {
        if {$chosen eq "library"} {
            dict set chosen_of $drive [dict get $library [dict get $members $drive] keeper_ratio]
        } elseif {$chosen ne ""} {
            dict set chosen_of $drive $chosen
        }
    }
    set all_ratios [lsort -unique -real [concat $ratios [dict values $chosen_of]]]
    set netlists [dict create]
    set keepers [dict create]
    set copies [dict create]
    set unplanned [dict create]
    set matches 1
    foreach drive $drives {
        set name [dict get $members $drive]
        set params [dict get $library $name]
        set path [file normalize [file join $extracted $name.spice]]
        set text [read_netlist $path $name $inputs]
        dict set netlists $drive $path
        set drawn [keeper_size $text $path]
        set planned [planned_keeper $name $params [dict get $params keeper_ratio] ""]
        if {abs([lindex $drawn 0] - [lindex $planned 0]) > 1e-6 || abs([lindex $drawn 1] - [lindex $planned 1]) > 1e-6} {
            puts "note: $name is extracted with a [join $drawn /] keeper, the plan at its library ratio [dict get $params keeper_ratio] gives [join $planned /]"
        }
        set own [expr {[dict exists $chosen_of $drive] ? [dict get $chosen_of $drive] : ""}]
        foreach ratio $all_ratios {
            if {$ratio ni $ratios && $ratio != $own} continue
            # A swept ratio that the template has no room for is listed, not run
            if {[catch {planned_keeper $name $params $ratio $l_eval} size]} {
                if {$own ne "" && $ratio == $own} {
                    error $size
                }
                dict set unplanned $drive $ratio $size
                continue
            }
            dict set keepers $drive $ratio $size
            set copy ${name}_[tag $ratio]
            set file [file join $out cells $copy.spice]
            write $file [copy $text $name $copy {*}$size $l_eval]
            dict set copies $drive $ratio [list $copy $file]
            if {$own ne "" && $ratio == $own && ([expr {abs([lindex $drawn 0] - [lindex $size 0]) > 1e-6}] \
                    || [expr {abs([lindex $drawn 1] - [lindex $size 1]) > 1e-6}] \
                    || ($l_eval ne "" && [evaluate_lengths $text] != $l_eval))} {
                set matches 0
            }
        }
    }
    if {$deck && !$matches} {
        error "-deck: the extracted cells are not drawn at keeper ratio [join [dict values $chosen_of] /][expr {$l_eval ne "" ? " and evaluate length $l_eval" : ""}], so the committed deck would not be the deck that ran"
    }

    # DECKS
    set decks {}
    set sweeps [list glitch [dict get $by_process sf] contention [dict get $by_process ss]]
    foreach drive $drives {
        if {[llength $ratios]} {
            foreach {row corner} $sweeps {
                set cases {}
                set includes {}
                foreach ratio $ratios {
                    if {[dict exists $unplanned $drive $ratio]} continue
                    lassign [dict get $copies $drive $ratio] copy file
                    lappend includes $file
                    lappend cases {*}[cases $row $logic $inputs $drive $ratio $copy]
                }
                lappend decks {*}[parts sweep_${row}_[dict get $corner process]_$drive $cases $includes $corner]
            }
        }
        if {$chosen ne ""} {
            set own [dict get $chosen_of $drive]
            lassign [dict get $copies $drive $own] copy file
            foreach corner $corners {
                set label chosen_[dict get $corner process]_$drive
                set cases [concat [cases glitch $logic $inputs $drive $own $copy] \
                    [cases contention $logic $inputs $drive $own $copy]]
                lappend decks {*}[parts ${label}_glitch_contention $cases [list $file] $corner]
                set cases [cases sharing $logic $inputs $drive $own $copy]
                lappend decks {*}[parts ${label}_sharing $cases [list $file] $corner]
            }
        }
    }
    set runs {}
    set paths {}
    foreach entry $decks {
        lassign $entry label cases includes corner
        set folder [file join $out $label]
        file mkdir $folder
        char::spiceinit $folder
        set title "$template [join [lsort -unique [lmap case $cases {dict get $case row}]] {, }] cases at [dict get $corner name]"
        set written [deck $title $cases $includes [list $corner] run $limits $models]
        set path [file join $folder $label.sp]
        write $path [dict get $written text]
        dict set runs $path [dict merge $written [dict create label $label cases $cases corner [dict get $corner name] vdd [dict get $corner vdd]]]
        lappend paths $path
    }

    # TEMPLATE DECK
    if {$chosen ne "" && $matches} {
        set cases {}
        set includes {}
        foreach drive $drives {
            lappend includes [dict get $netlists $drive]
            foreach row {glitch contention sharing} {
                lappend cases {*}[cases $row $logic $inputs $drive [dict get $chosen_of $drive] [dict get $members $drive]]
            }
        }
        set title "$template glitch, contention and charge sharing on the extracted cells at keeper ratio [join [lmap {drive ratio} $chosen_of {list $drive $ratio}] {, }]"
        set text [dict get [deck $title $cases $includes $corners template $limits] text]
        write [file join $out ${template}_cases.sp] $text
        if {$deck} {
            write [file join $::root doc sizing ${template}_cases.sp] $text
            puts "wrote doc/sizing/${template}_cases.sp"
        }
    }

    # Longest sessions first
    set order [lsort -integer -decreasing -index 0 [lmap path $paths {
        set run [dict get $runs $path]
        list [expr {[llength [dict get $run cases]] * ([string match *sharing* [dict get $run label]] ? 2 : 1)}] $path
    }]]
    char::run [lmap entry $order {lindex $entry 1}] $jobs

    # RESULTS
    set figures {}
    foreach path $paths {
        set run [dict get $runs $path]
        set values [parse [file rootname $path].log [dict get $run measures] [dict get $run optional]]
        lappend figures {*}[figures $run $values [dict get $run vdd]]
    }
    set corner_names [lmap corner $corners {dict get $corner name}]
    set text [report $figures $limits $inputs $keepers $corner_names $drives]
    dict for {drive entries} $unplanned {
        dict for {ratio message} $entries {
            append text "\n- $drive at keeper ratio $ratio is not run: $message"
        }
    }

    set lines [list "### Runs" "" "| deck | instances | wall time (s) |" "|---|---|---|"]
    foreach path $paths {
        set run [dict get $runs $path]
        lappend lines "| [dict get $run label] | [llength [dict get $run cases]] | [format %.1f [dict get $char::times $path]] |"
    }
    set heading "## $template keeper sizing[expr {$l_eval ne "" ? " at evaluate length $l_eval um" : ""}]"
    set text "$heading\n\n$text\n\n[join $lines \n]\n"
    write [file join $out summary.md] $text
    puts $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $argv} message]} {
        puts stderr "cases: $message"
        exit 1
    }
}
