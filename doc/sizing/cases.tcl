#!/usr/bin/env tclsh

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root char char.tcl]

namespace eval sizing {
    variable phase 2.0          ;# ns, precharge and evaluate
    variable edge 0.05          ;# ns, CLK and input edges
    variable input_delay 0.1    ;# ns after a CLK edge
    variable late_delay 1.0     ;# ns after CLK rises
    variable glitch_start 0.45  ;# ns after CLK reaches VPWR
    variable target 0.9         ;# of VPWR on the output, where the contention delay ends
    variable loads {x1 2 x2 4 x4 8}   ;# fF on each output
    # Sharing runs each pair three ways. The late kind raises the second state
    # 1 ns into evaluate, after the CLK coupling on the dynamic node has bled
    # off, and droops more than the rise kind.
    variable kinds {rise late set}
    variable lengths {0.15 0.18}      ;# evaluate lengths on the layout grid
    variable most_jobs 3
    variable most_instances 48        ;# per deck, so that a session takes a few minutes
    variable step 2                   ;# ps, largest time step of a checked run
    # A sharing screen at a longer step reruns at the checked step every case
    # that comes within this many points of VDD of the worst droop of its
    # output. At 10 ps the screen was seen to miss a droop by up to 0.2 points.
    variable recheck 0.5
    variable rows {glitch contention sharing}
}

# VECTORS
# A state is a dict of input values with CLK high, and only legal states are
# used. Its label has one character for each input in pin order, or for each
# rail pair of a dual-rail cell: 1 with the true rail high, 0 with the
# complement high and x with neither.
proc sizing::label {definition state} {
    set rails [dict get $definition rails]
    set characters {}
    foreach input [columns $definition] {
        set pair [lsearch -inline -exact -index 0 $rails $input]
        if {$pair eq ""} {
            lappend characters [dict get $state $input]
        } elseif {[dict get $state $input]} {
            lappend characters 1
        } else {
            lappend characters [expr {[dict get $state [lindex $pair 1]] ? 0 : "x"}]
        }
    }
    return [join $characters ""]
}

# The inputs that a label has a character for
proc sizing::columns {definition} {
    set complements [lmap pair [dict get $definition rails] {lindex $pair 1}]
    return [lmap input [dict get $definition inputs] {expr {$input in $complements ? [continue] : $input}}]
}

proc sizing::states {definition} {
    return [lmap state [cells::states [dict get $definition inputs]] {
        expr {[cells::legal $definition $state] ? $state : [continue]}
    }]
}

proc sizing::output {definition output state} {
    return [cells::evaluate [dict get $definition outputs $output] [dict merge {CLK 1} $state]]
}

# Outputs that a state leaves low
proc sizing::low_outputs {definition state} {
    return [lmap output [dict keys [dict get $definition outputs]] {
        expr {[output $definition $output $state] ? [continue] : $output}
    }]
}

proc sizing::check_function {definition} {
    set low [dict create]
    foreach input [dict get $definition inputs] {
        dict set low $input 0
    }
    dict for {output function} [dict get $definition outputs] {
        if {[output $definition $output $low]} {
            error "function '$function' is true with every input low"
        }
    }
}

proc sizing::glitch_vectors {definition output} {
    check_function $definition
    return [lmap state [states $definition] {
        expr {[output $definition $output $state] ? [continue] : $state}
    }]
}

# Each legal state that makes the output true and that any one high input,
# cleared, makes false. Returned as the list of its high inputs.
proc sizing::contention_vectors {definition output} {
    check_function $definition
    set inputs [dict get $definition inputs]
    set vectors {}
    foreach state [states $definition] {
        if {![output $definition $output $state]} continue
        set high [lmap input $inputs {expr {[dict get $state $input] ? $input : [continue]}}]
        set minimal 1
        foreach input $high {
            if {[output $definition $output [dict set state $input 0]]} {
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

proc sizing::sharing_pairs {definition output} {
    set seconds [glitch_vectors $definition $output]
    set pairs {}
    foreach first [states $definition] {
        foreach second $seconds {
            lappend pairs [list $first $second]
        }
    }
    return $pairs
}

proc sizing::state_of {inputs high} {
    set state [dict create]
    foreach input $inputs {
        dict set state $input [expr {$input in $high}]
    }
    return $state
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
proc sizing::read_netlist {path name definition} {
    if {![file isfile $path]} {
        error "$name: no extracted netlist $path (run signoff extract signoff/domino.toml $name)"
    }
    set in [open $path]
    set text [read $in]
    close $in

    set ports [concat [dict get $definition inputs] CLK [dict keys [dict get $definition nodes]] VPWR VGND VNB]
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
    foreach node [dict values [dict get $definition nodes]] {
        if {![regexp "\\y$node\\y" $text]} {
            error "$path: no net named $node"
        }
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

# Device parameters, read and replaced without regard to case (Magic writes
# w=, xschem writes W=)
proc sizing::parameter {line name} {
    if {![regexp -nocase "\\s$name=(\\S+)" $line -> value]} {
        error "no $name= on the line '$line'"
    }
    return $value
}

proc sizing::replace {line name value} {
    return [regsub -nocase "(\\s)($name)=\\S+" $line "\\1\\2=$value"]
}

# nodes is the definition's output pin to dynamic node dict
proc sizing::is_keeper {device nodes} {
    if {[dict get $device model] ne "pfet_01v8" || ![dict exists $nodes [dict get $device gate]]} {
        return 0
    }
    set ends [lsort [list [dict get $device drain] [dict get $device source]]]
    return [expr {$ends eq [lsort [list VPWR [dict get $nodes [dict get $device gate]]]]}]
}

proc sizing::is_evaluate {device} {
    return [expr {[dict get $device model] eq "nfet_01v8_lvt" && [dict get $device gate] ne "CLK"}]
}

# The node that a CLK-gated pfet precharges from VPWR, or ""
proc sizing::precharged_node {device} {
    if {$device eq "" || [dict get $device model] ne "pfet_01v8" || [dict get $device gate] ne "CLK"} {
        return ""
    }
    set ends [list [dict get $device drain] [dict get $device source]]
    if {"VPWR" ni $ends} {
        return ""
    }
    return [lindex [lsearch -all -inline -exact -not $ends VPWR] 0]
}

# One keeper on each dynamic node, all of one size
proc sizing::keeper_size {text path nodes} {
    set found {}
    foreach line [split $text \n] {
        set device [device $line]
        if {$device ne "" && [is_keeper $device $nodes]} {
            lappend found [list [parameter $line w] [parameter $line l]]
        }
    }
    if {[llength $found] != [dict size $nodes]} {
        error "$path: [llength $found] keepers (pfet_01v8 from VPWR to a dynamic node, gated by its output), expected [dict size $nodes]"
    }
    if {[llength [lsort -unique $found]] != 1} {
        error "$path: keepers differ in size: [join $found {, }]"
    }
    return [lindex $found 0]
}

# A copy of an extracted subcircuit under a new name, with the keepers' W and
# L and optionally the evaluate devices' L replaced. Junction areas stay as drawn.
proc sizing::copy {text name copy width length nodes {l_eval ""}} {
    set keepers 0
    set lines {}
    foreach line [split [string trimright $text] \n] {
        if {[regexp {^\.subckt\s+} $line]} {
            set line [regsub {^(\.subckt\s+)\S+} $line "\\1$copy"]
        } elseif {[regexp {^\.ends} $line]} {
            set line ".ends $copy"
        } else {
            set device [device $line]
            if {$device ne "" && [is_keeper $device $nodes]} {
                set line [replace [replace $line w $width] l $length]
                incr keepers
            } elseif {$device ne "" && $l_eval ne "" && [is_evaluate $device]} {
                set line [replace $line l $l_eval]
            }
        }
        lappend lines $line
    }
    if {$keepers != [dict size $nodes]} {
        error "$name: $keepers keepers found in the extracted netlist, expected [dict size $nodes]"
    }
    return "[join $lines \n]\n"
}

# A netlist with a secondary precharge pfet on each listed internal node and
# on no other. An added pfet is a copy of the first dynamic node's precharge
# pfet line, junction areas included, with the internal node in place of the
# dynamic node. Its wiring is not drawn, so the copy has none of its layout
# parasitics.
proc sizing::precharge {text path nodes dynamic} {
    set lines [split [string trimright $text] \n]
    set internal {}
    set primary ""
    foreach line $lines {
        set device [device $line]
        if {$device ne "" && [is_evaluate $device]} {
            lappend internal [dict get $device drain] [dict get $device source]
        }
        if {$primary eq "" && [precharged_node $device] eq [lindex $dynamic 0]} {
            set primary $line
        }
    }
    set internal [lsort -unique [lmap node $internal {expr {$node in $dynamic ? [continue] : $node}}]]
    if {$primary eq ""} {
        error "$path: no precharge pfet (CLK, VPWR to [lindex $dynamic 0]) to copy"
    }
    foreach node $nodes {
        if {$node ni $internal} {
            error "$path: $node is not an internal node of the evaluate network ([join $internal {, }])"
        }
    }

    set kept {}
    set present {}
    foreach line $lines {
        set node [precharged_node [device $line]]
        if {$node ne "" && $node ni $dynamic} {
            if {$node ni $nodes} continue
            lappend present $node
        }
        if {[regexp {^\.ends} $line]} {
            foreach added $nodes {
                if {$added in $present} continue
                set fields [regexp -all -inline {\S+} $primary]
                set terminal [lsearch -exact [lrange $fields 1 3] [lindex $dynamic 0]]
                lset fields [expr {$terminal + 1}] $added
                lset fields 0 XPRE_$added
                lappend kept [join $fields]
            }
        }
        lappend kept $line
    }
    return "[join $kept \n]\n"
}

proc sizing::evaluate_lengths {text} {
    set lengths {}
    foreach line [split $text \n] {
        set device [device $line]
        if {$device ne "" && [is_evaluate $device]} {
            lappend lengths [parameter $line l]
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

# Suffix of a copy with its secondary precharge edited
proc sizing::precharge_tag {nodes} {
    return [expr {[llength $nodes] ? "pre_[join $nodes _]" : "pre_none"}]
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
# One instance of a cell each: nets lists the nets on its inputs in order,
# and judged the outputs whose figures it gives.
proc sizing::cases {row definition drive ratio subckt} {
    variable kinds
    check_function $definition
    set inputs [dict get $definition inputs]
    set prefix ${row}_${drive}_[tag $ratio]
    set common [dict create row $row drive $drive ratio $ratio subckt $subckt \
        outputs [dict keys [dict get $definition nodes]] probes [dict get $definition nodes]]
    set cases {}
    switch -- $row {
        glitch {
            foreach state [states $definition] {
                set judged [low_outputs $definition $state]
                if {![llength $judged]} continue
                set label [label $definition $state]
                lappend cases [dict merge $common [dict create name ${prefix}_$label vector $label vgnd 0 judged $judged \
                    nets [lmap input $inputs {expr {[dict get $state $input] ? "vpwr" : "pulse"}}]]]
            }
        }
        contention {
            foreach output [dict keys [dict get $definition outputs]] {
                foreach high [contention_vectors $definition $output] {
                    set label [label $definition [state_of $inputs $high]]
                    lappend cases [dict merge $common [dict create name ${prefix}_$label vector $label vgnd vgndhigh \
                        judged [list $output] nets [lmap input $inputs {expr {$input in $high ? "vpwr" : "0"}}]]]
                }
            }
        }
        sharing {
            set states [states $definition]
            foreach kind $kinds {
                foreach first $states {
                    foreach second $states {
                        set judged [low_outputs $definition $second]
                        if {![llength $judged]} continue
                        set labels [list [label $definition $first] [label $definition $second]]
                        set nets {}
                        foreach input $inputs {
                            set bits [dict get $first $input][dict get $second $input]
                            lappend nets [expr {$bits eq "00" ? "0" : "share_${kind}_$bits"}]
                        }
                        lappend cases [dict merge $common [dict create name ${prefix}_${kind}_[join $labels _] \
                            vector "[join $labels { to }] $kind" vgnd 0 judged $judged nets $nets]]
                    }
                }
            }
        }
        default {
            error "unknown row '$row'"
        }
    }
    return $cases
}

# Net of an output pin of one instance
proc sizing::output_net {case output} {
    return [string tolower $output]_[dict get $case name]
}

# Measure of one judged output. A cell with one output keeps the bare name.
proc sizing::measure {prefix case output} {
    set name ${prefix}_[dict get $case name]
    if {[llength [dict get $case outputs]] > 1} {
        append name _[string tolower $output]
    }
    return $name
}

# DECKS
# A deck for one corner (mode run), or the same deck for any corner with the
# placeholders PDK_ROOT, EXTRACTED and CORNER (mode template). step is the
# largest time step in ps.
proc sizing::deck {title cases includes corners mode limits {models ""} {step ""}} {
    variable phase
    variable loads
    variable target
    if {$step eq ""} {
        set step $sizing::step
    }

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
    set nets [lsort -unique [concat {*}[lmap case $cases {dict get $case nets}]]]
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
            set pins [lmap output $outputs {output_net $case $output}]
            lappend lines "X$name [join $nets] clk [join $pins] vpwr $vgnd 0 $subckt"
            foreach pin $pins {
                lappend lines "C[expr {[llength $pins] > 1 ? $pin : $name}] $pin 0 [dict get $loads $drive]f"
            }
        }
    }

    # MEASURES
    # Only the probed nodes are kept, which saves memory and about a sixth of
    # the run time of a large deck.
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
    lappend lines "save v(clk)"
    foreach case $cases {
        set saved {}
        foreach output [dict get $case judged] {
            if {[dict get $case row] eq "contention"} {
                lappend saved "v([output_net $case $output])"
            } else {
                lappend saved "v(x[dict get $case name].[dict get $case probes $output])"
            }
        }
        lappend lines "save [join $saved]"
    }
    lappend lines "" "tran 1p [ns $stop] 0 ${step}p" ""
    set measures {}
    set optional {}
    foreach case $cases {
        dict with case {
            foreach output $judged {
                switch -- $row {
                    glitch - sharing {
                        set from [expr {$row eq "glitch" ? $phase : 3 * $phase}]
                        set low [measure low $case $output]
                        lappend lines "meas tran $low min v(x$name.[dict get $probes $output]) from=[ns $from] to=[ns [expr {$from + $phase}]]"
                        lappend measures $low
                    }
                    contention {
                        set delay [measure delay $case $output]
                        set top [measure top $case $output]
                        set pin [output_net $case $output]
                        lappend lines "meas tran $delay trig v(clk) val=\$vdd/2 rise=1 targ v($pin) val=$target*\$vdd rise=1" \
                            "meas tran $top max v($pin) from=[ns $phase] to=[ns [expr {2 * $phase}]]"
                        lappend measures $delay $top
                        lappend optional $delay
                    }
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
# messages names the file of ngspice's own messages where they were kept
# apart from the log, as char::run keeps them; it must exist.
proc sizing::parse {path expected {optional {}} {messages ""}} {
    if {![file isfile $path]} {
        error "no ngspice log $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set all $text
    if {$messages ne ""} {
        if {![file isfile $messages]} {
            error "no ngspice message file $messages"
        }
        set in [open $messages]
        append all \n [read $in]
        close $in
    }

    set values [dict create]
    foreach line [split $all \n] {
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

# CLK to the output in ns, or "no evaluation" when the output stays under its
# target through the evaluate phase. A failed delay with the output above its
# target is an error.
proc sizing::contention_delay {name delay top vdd} {
    variable phase
    variable target
    set reached [expr {$top >= $target * $vdd}]
    if {$delay eq "failed"} {
        if {$reached} {
            error "contention case $name: the delay measure failed, but the output reached $top V"
        }
        return "no evaluation"
    }
    if {$delay <= 0} {
        error "contention case $name: the output crossed its target before CLK rose ($delay s)"
    }
    if {!$reached || $delay * 1e9 > $phase} {
        return "no evaluation"
    }
    return [expr {$delay * 1e9}]
}

# The worst of a list of {vector value ...}: the greatest value, with "no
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
        foreach output [dict get $case judged] {
            if {[dict get $case row] eq "contention"} {
                set name [measure delay $case $output]
                set value [contention_delay [string range $name 6 end] [dict get $values $name] \
                    [dict get $values [measure top $case $output]] $vdd]
            } else {
                set value [droop [dict get $values [measure low $case $output]] $vdd]
            }
            lappend figures [dict merge $case [dict create corner [dict get $deck corner] output $output value $value]]
        }
    }
    return $figures
}

# The worst figure of each group of figures that agree on keys, as a dict
# from the list of their values to {vector value output corner}. Vectors,
# sharing kinds, outputs and corners left out of keys compete.
proc sizing::worst_of {figures keys} {
    set groups [dict create]
    foreach figure $figures {
        set key [lmap name $keys {dict get $figure $name}]
        dict lappend groups $key [lmap name {vector value output corner} {dict get $figure $name}]
    }
    set result [dict create]
    dict for {key entries} $groups {
        dict set result $key [worst $entries]
    }
    return $result
}

# REPORT
proc sizing::drive_order {drives first second} {
    return [expr {[lsearch -exact $drives [lindex $first 0]] - [lsearch -exact $drives [lindex $second 0]]}]
}

# columns names the characters of a vector label
proc sizing::report {figures limits columns keepers corners drives outputs} {
    set names {glitch glitch_droop sharing sharing_droop contention contention_delay}
    set units {glitch "% of VDD" sharing "% of VDD" contention ns}
    set headings {glitch "droop (%)" sharing "droop (%)" contention "CLK to output (ns)"}
    set several [expr {[llength $outputs] > 1}]
    set by_corner [worst_of $figures {drive ratio row corner}]
    set lines {}
    foreach row {glitch sharing contention} {
        set ratios [lsort -unique -real [lmap key [dict keys $by_corner] {expr {[lindex $key 2] eq $row ? [lindex $key 1] : [continue]}}]]
        if {![llength $ratios]} continue
        lappend lines "### [dict get $names $row] (limit [dict get $limits $row] [dict get $units $row])" ""
        set output_column [expr {$several ? " output |" : ""}]
        lappend lines "| drive | corner | keeper ratio | keeper W/L (um) | [dict get $headings $row] |$output_column vector ([join $columns { }]) | margin |"
        lappend lines "|---|---|---|---|---|[expr {$several ? "---|" : ""}]---|---|"
        foreach drive $drives {
            foreach corner $corners {
                foreach ratio $ratios {
                    if {![dict exists $by_corner [list $drive $ratio $row $corner]]} continue
                    lassign [dict get $by_corner [list $drive $ratio $row $corner]] vector value output
                    set output_cell [expr {$several ? " $output |" : ""}]
                    lappend lines "| $drive | $corner | $ratio | [join [dict get $keepers $drive $ratio] /] | [show $row $value] |$output_cell $vector | [show $row [margin $row $value $limits]] |"
                }
            }
        }
        lappend lines ""
    }

    # BY OUTPUT
    if {$several} {
        set by_output [worst_of $figures {drive ratio row output}]
        lappend lines "### Worst of each output over the corners" ""
        lappend lines "| drive | keeper ratio | row | output | value | corner | vector |" "|---|---|---|---|---|---|---|"
        # lsort is a stable merge sort, so the last key sorted leads
        set keys [lsort -index 3 [dict keys $by_output]]
        set keys [lsort -index 2 $keys]
        set keys [lsort -real -index 1 $keys]
        foreach key [lsort -command [list sizing::drive_order $drives] $keys] {
            lassign $key drive ratio row output
            lassign [dict get $by_output $key] vector value - corner
            lappend lines "| $drive | $ratio | $row | $output | [show $row $value] | $corner | $vector |"
        }
        lappend lines ""
    }

    # SUMMARY
    set overall [worst_of $figures {drive ratio row}]
    lappend lines "### Summary" ""
    foreach drive $drives {
        set ratios [lsort -unique -real [lmap key [dict keys $overall] {expr {[lindex $key 0] eq $drive ? [lindex $key 1] : [continue]}}]]
        foreach ratio $ratios {
            set parts {}
            set passes 1
            foreach row {glitch sharing contention} {
                if {![dict exists $overall [list $drive $ratio $row]]} continue
                lassign [dict get $overall [list $drive $ratio $row]] vector value output corner
                set margin [margin $row $value $limits]
                if {$margin eq "none" || $margin < 0} {
                    set passes 0
                }
                set unit [expr {$row eq "contention" ? " ns" : " %"}]
                if {$value eq "no evaluation"} {
                    set unit ""
                }
                set where [expr {$several ? "$output at $corner" : "at $corner"}]
                lappend parts "$row [show $row $value]$unit $where (margin [show $row $margin])"
            }
            set verdict [expr {$passes ? "passes" : "fails"}]
            lappend lines "- $drive at keeper ratio $ratio ([join [dict get $keepers $drive $ratio] /]) $verdict: [join $parts {, }]."
        }
    }
    return [join $lines \n]
}

# Sharing cases to run again at the checked step: every case with a judged
# output whose screened droop is within recheck points of the worst droop of
# that output, drive, keeper ratio and corner
proc sizing::rechecks {figures} {
    variable recheck
    set figures [lmap figure $figures {expr {[dict get $figure row] eq "sharing" ? $figure : [continue]}}]
    set worst [worst_of $figures {drive ratio corner output}]
    set names {}
    foreach figure $figures {
        set key [lmap name {drive ratio corner output} {dict get $figure $name}]
        if {[dict get $figure value] >= [lindex [dict get $worst $key] 1] - $recheck} {
            lappend names [list [dict get $figure corner] [dict get $figure name]]
        }
    }
    return [lsort -unique $names]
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
# The words of a list option up to the next option. A list typed in a shell
# as {0.2 0.3} arrives as the words "{0.2" and "0.3}", and {} as "{}".
proc sizing::list_words {argvVar} {
    upvar 1 $argvVar argv
    set words {}
    while {[llength $argv] && ![regexp {^-[a-z]} [lindex $argv 0]]} {
        set argv [lassign $argv value]
        lappend words $value
    }
    return [regexp -all -inline {[^\s{},]+} [join $words]]
}

proc sizing::options {argv} {
    set options [dict create function "" extracted build/extracted out "" ratios {} chosen "" \
        l_eval "" deck 0 jobs $sizing::most_jobs library library.tcl limits signoff/domino.limits.toml \
        precharge {} edit 0 rows $sizing::rows corners {} step $sizing::step kinds $sizing::kinds]
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -deck {
                dict set options deck 1
            }
            -ratios - -rows - -corners - -kinds {
                set name [string range $word 1 end]
                dict set options $name [list_words argv]
                if {![llength [dict get $options $name]]} {
                    error "$word takes a list"
                }
            }
            -precharge {
                # An empty list removes every secondary precharge pfet
                dict set options precharge [list_words argv]
                dict set options edit 1
            }
            -function - -extracted - -out - -chosen - -l_eval - -jobs - -library - -limits - -step {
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
        error "usage: tclsh doc/sizing/cases.tcl -function NAME \[-ratios LIST\] \[-chosen RATIO|library\] \[-l_eval LENGTH\]\
            \[-precharge NODES\] \[-rows LIST\] \[-corners LIST\] \[-kinds LIST\] \[-step PS\] \[-deck\] \[-extracted FOLDER\] \[-out FOLDER\] \[-jobs N\]"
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
    foreach row $rows {
        if {$row ni $sizing::rows} {
            error "unknown row '$row' (rows are [join $sizing::rows {, }])"
        }
    }
    foreach kind $kinds {
        if {$kind ni $sizing::kinds} {
            error "unknown sharing kind '$kind' (kinds are [join $sizing::kinds {, }])"
        }
    }
    if {![cells::is_number $step] || $step < $sizing::step} {
        error "-step takes a time step in ps of at least $sizing::step"
    }
    if {$deck && $chosen eq ""} {
        error "-deck needs -chosen"
    }
    if {$deck && $edit} {
        error "-deck with -precharge: an edited netlist is not a drawn cell"
    }
    if {$out eq ""} {
        dict set options out [file join build sizing $function]
    }
    return $options
}

# Writes and runs decks, each as {label cases includes corner step}, and
# returns the figures of each, as deck path -> run
proc sizing::run_decks {decks out limits models jobs template} {
    set runs [dict create]
    foreach entry $decks {
        lassign $entry label cases includes corner step
        set folder [file join $out $label]
        file mkdir $folder
        char::spiceinit $folder
        set title "$template [join [lsort -unique [lmap case $cases {dict get $case row}]] {, }] cases at [dict get $corner name]"
        set written [deck $title $cases $includes [list $corner] run $limits $models $step]
        set path [file join $folder $label.sp]
        write $path [dict get $written text]
        dict set runs $path [dict merge $written [dict create label $label cases $cases corner [dict get $corner name] \
            vdd [dict get $corner vdd] step $step]]
    }

    # Longest sessions first
    set order [lsort -integer -decreasing -index 0 [lmap path [dict keys $runs] {
        set run [dict get $runs $path]
        list [expr {[llength [dict get $run cases]] * ([string match *sharing* [dict get $run label]] ? 2 : 1)}] $path
    }]]
    char::run [lmap entry $order {lindex $entry 1}] $jobs

    dict for {path run} $runs {
        set values [parse [file rootname $path].log [dict get $run measures] [dict get $run optional] \
            [file rootname $path].err]
        dict set runs $path figures [figures $run $values [dict get $run vdd]]
        dict set runs $path time [dict get $char::times $path]
    }
    return $runs
}

proc sizing::main {argv} {
    set options [options $argv]
    dict with options {}
    set out [file normalize $out]
    set sizing::kinds $kinds

    # FUNCTION AND CELLS
    if {![dict exists $cells::functions $function]} {
        error "unknown function '$function' (gen/cells.tcl has [join [dict keys $cells::functions] {, }])"
    }
    set definition [cells::definition $function]
    set nodes [dict get $definition nodes]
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

    set all_corners [corners::read $limits]
    set limits [sizing::limits $limits]
    set models [char::models]
    set names [lmap corner $all_corners {dict get $corner name}]
    foreach name $corners {
        if {$name ni $names} {
            error "unknown corner '$name' (the limits file has [join $names {, }])"
        }
    }
    set corners [lmap corner $all_corners {
        expr {![llength $corners] || [dict get $corner name] in $corners ? $corner : [continue]}
    }]
    set by_process [dict create]
    foreach corner $all_corners {
        dict set by_process [dict get $corner process] $corner
    }
    foreach process {sf ss} {
        if {[llength $ratios] && ![dict exists $by_process $process]} {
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
    set files [dict create]
    set unplanned [dict create]
    set matches 1
    foreach drive $drives {
        set name [dict get $members $drive]
        set params [dict get $library $name]
        set path [file normalize [file join $extracted $name.spice]]
        set text [read_netlist $path $name $definition]
        dict set netlists $drive $path
        set drawn [keeper_size $text $path $nodes]
        set planned [planned_keeper $name $params [dict get $params keeper_ratio] ""]
        if {abs([lindex $drawn 0] - [lindex $planned 0]) > 1e-6 || abs([lindex $drawn 1] - [lindex $planned 1]) > 1e-6} {
            puts "note: $name is extracted with a [join $drawn /] keeper, the plan at its library ratio [dict get $params keeper_ratio] gives [join $planned /]"
        }
        if {$edit} {
            set text [precharge $text $path $precharge [dict values $nodes]]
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
            set copy ${name}_[tag $ratio][expr {$edit ? "_[precharge_tag $precharge]" : ""}]
            set file [file join $out cells $copy.spice]
            write $file [copy $text $name $copy {*}$size $nodes $l_eval]
            dict set copies $drive $ratio [list $copy $file]
            dict set files $copy $file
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
                if {$row ni $rows} continue
                set cases {}
                set includes {}
                foreach ratio $ratios {
                    if {[dict exists $unplanned $drive $ratio]} continue
                    lassign [dict get $copies $drive $ratio] copy file
                    lappend includes $file
                    lappend cases {*}[cases $row $definition $drive $ratio $copy]
                }
                foreach part [parts sweep_${row}_[dict get $corner process]_$drive $cases $includes $corner] {
                    lappend decks [concat $part $sizing::step]
                }
            }
        }
        if {$chosen ne ""} {
            set own [dict get $chosen_of $drive]
            lassign [dict get $copies $drive $own] copy file
            foreach corner $corners {
                set label chosen_[dict get $corner process]_$drive
                set cases {}
                foreach row {glitch contention} {
                    if {$row in $rows} {
                        lappend cases {*}[cases $row $definition $drive $own $copy]
                    }
                }
                foreach part [parts ${label}_glitch_contention $cases [list $file] $corner] {
                    lappend decks [concat $part $sizing::step]
                }
                if {"sharing" in $rows} {
                    set cases [cases sharing $definition $drive $own $copy]
                    foreach part [parts ${label}_sharing $cases [list $file] $corner] {
                        lappend decks [concat $part $step]
                    }
                }
            }
        }
    }

    # TEMPLATE DECK
    if {$chosen ne "" && $matches && !$edit} {
        set cases {}
        set includes {}
        foreach drive $drives {
            lappend includes [dict get $netlists $drive]
            foreach row {glitch contention sharing} {
                lappend cases {*}[cases $row $definition $drive [dict get $chosen_of $drive] [dict get $members $drive]]
            }
        }
        set title "$template glitch, contention and charge sharing on the extracted cells at keeper ratio [join [lmap {drive ratio} $chosen_of {list $drive $ratio}] {, }]"
        set text [dict get [deck $title $cases $includes $all_corners template $limits] text]
        write [file join $out ${template}_cases.sp] $text
        if {$deck} {
            write [file join $::root doc sizing ${template}_cases.sp] $text
            puts "wrote doc/sizing/${template}_cases.sp"
        }
    }

    set runs [run_decks $decks $out $limits $models $jobs $template]
    set figures [concat {*}[lmap run [dict values $runs] {dict get $run figures}]]

    # RECHECK
    # Sharing screened at a longer step: the cases near each worst droop run
    # again at the checked step and their figures replace the screened ones.
    set rechecked {}
    if {$step != $sizing::step && "sharing" in $rows} {
        set rechecked [rechecks $figures]
        set by_name [dict create]
        foreach run [dict values $runs] {
            foreach case [dict get $run cases] {
                dict set by_name [list [dict get $run corner] [dict get $case name]] $case
            }
        }
        set decks {}
        foreach corner $corners {
            set cases [lmap entry $rechecked {
                expr {[lindex $entry 0] eq [dict get $corner name] ? [dict get $by_name $entry] : [continue]}
            }]
            set includes [lsort -unique [lmap case $cases {dict get $files [dict get $case subckt]}]]
            foreach part [parts recheck_sharing_[dict get $corner process] $cases $includes $corner] {
                lappend decks [concat $part $sizing::step]
            }
        }
        set checked [run_decks $decks $out $limits $models $jobs $template]
        set values [dict create]
        foreach run [dict values $checked] {
            foreach figure [dict get $run figures] {
                dict set values [lmap key {corner name output} {dict get $figure $key}] [dict get $figure value]
            }
        }
        set figures [lmap figure $figures {
            set key [lmap name {corner name output} {dict get $figure $name}]
            if {[dict exists $values $key]} {
                dict set figure value [dict get $values $key]
            }
            set figure
        }]
        set runs [dict merge $runs $checked]
    }

    # RESULTS
    set corner_names [lmap corner $corners {dict get $corner name}]
    set text [report $figures $limits [columns $definition] $keepers $corner_names $drives [dict keys $nodes]]
    dict for {drive entries} $unplanned {
        dict for {ratio message} $entries {
            append text "\n- $drive at keeper ratio $ratio is not run: $message"
        }
    }
    if {$edit} {
        append text "\n- Run on copies of the extracted netlists with secondary precharge pfets on [expr {[llength $precharge] ? [join $precharge {, }] : {no internal node}}], added or removed as netlist edits without layout parasitics."
    }
    if {[llength $rechecked]} {
        append text "\n- Sharing was screened with a largest step of $step ps, and the [llength $rechecked] cases within $sizing::recheck points of the worst droop of their output ran again at $sizing::step ps."
    }

    set lines [list "### Runs" "" "| deck | instances | step (ps) | wall time (s) |" "|---|---|---|---|"]
    foreach path [lsort -dictionary [dict keys $runs]] {
        set run [dict get $runs $path]
        lappend lines "| [dict get $run label] | [llength [dict get $run cases]] | [dict get $run step] | [format %.1f [dict get $run time]] |"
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
