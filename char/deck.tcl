namespace eval deck {
    # TABLE POINTS
    variable slews {0.01 0.0531329 0.122474 0.282311 0.650743}   ;# ns, 20 to 80 %
    variable loads {
        x1 {0.0005 0.0013055 0.0034085 0.0088993 0.0232356}
        x2 {0.0005 0.0034085 0.0088993 0.0232356 0.0606665}
        x4 {0.0005 0.0034085 0.0232356 0.0606665 0.158396}
    }                                                            ;# pF

    # SEQUENCE TIMING, ns
    variable settle   3.0     ;# CLK falling to the first input change of a precharge phase
    variable slot     2.0     ;# between input changes in precharge
    variable evaluate 6.0     ;# CLK high
    variable data_at  2.5     ;# data input rising after CLK in a data block
    variable max_step 0.1
    variable split_events 30  ;# events a table point, beyond which each slew is a session
}

# ARCS
# For each output, a clock arc for each minimal legal vector that makes it
# true, and a data arc for each input and each legal side state in which
# that input alone turns it true. The Liberty delay of an arc is the slowest
# of its side states. Evaluation is slowest through one path, but precharge
# is slowest with the most inputs high, when the most internal nodes hang on
# the dynamic node, so the fullest legal state that makes the output true
# gets a clock arc as well. In a dual-rail cell that state has one rail of
# each pair high and is already minimal, so it adds no block.
proc deck::blocks {definition} {
    set inputs [dict get $definition inputs]
    set outputs [dict get $definition outputs]
    set states {}
    foreach state [cells::states $inputs] {
        if {[cells::legal $definition $state]} {
            lappend states $state
        }
    }

    set idle [dict create]
    foreach input $inputs {
        dict set idle $input 0
    }
    dict for {output function} $outputs {
        if {[cells::evaluate $function [dict merge $idle {CLK 1}]]} {
            error "output $output: function '$function' is true with every input low"
        }
    }

    set blocks {}
    dict for {output function} $outputs {
        set fullest {}
        set most -1
        foreach state $states {
            set values [dict merge $state {CLK 1}]
            if {![cells::evaluate $function $values]} continue
            set minimal 1
            set high 0
            dict for {pin value} $state {
                if {!$value} continue
                incr high
                if {[cells::evaluate $function [dict merge $values [list $pin 0]]]} {
                    set minimal 0
                }
            }
            if {$minimal} {
                lappend blocks [list kind clock output $output state $state]
            }
            if {$high > $most} {
                set most $high
                set fullest $state
            }
        }
        if {$most < 0} {
            error "output $output: function '$function' is true in no legal state"
        }
        if {[list kind clock output $output state $fullest] ni $blocks} {
            lappend blocks [list kind clock output $output state $fullest]
        }
    }

    dict for {output function} $outputs {
        foreach input $inputs {
            set others [lsearch -all -inline -exact -not $inputs $input]
            foreach side [cells::states $others] {
                set low [dict merge $side [list $input 0 CLK 1]]
                set high [dict merge $side [list $input 1 CLK 1]]
                if {![cells::legal $definition $high]} continue
                if {![cells::evaluate $function $low] && [cells::evaluate $function $high]} {
                    lappend blocks [list kind data output $output input $input state [dict merge $side [list $input 0]]]
                }
            }
        }
    }

    lappend blocks [list kind idle state $idle]
    return $blocks
}

# Input edges of one precharge phase, from the current levels to the
# block's state, as a list of input, slot and value. Single-rail inputs
# change in pin order, each in its own slot. Where the cell has rails, the
# falls come first and the rises follow, so that no state between two
# blocks has both rails of a pair high.
proc deck::changes {definition current state} {
    set changes {}
    if {![llength [dict get $definition rails]]} {
        set slot 0
        foreach input [dict get $definition inputs] {
            set value [dict get $state $input]
            if {$value != [dict get $current $input]} {
                lappend changes [list $input $slot $value]
            }
            incr slot
        }
        return $changes
    }
    set slot 0
    foreach value {0 1} {
        foreach input [dict get $definition inputs] {
            if {[dict get $state $input] == $value && [dict get $current $input] != $value} {
                lappend changes [list $input $slot $value]
                incr slot
            }
        }
    }
    return $changes
}

# TIMELINE
# Edges of every source and the times of the events that are measured. The
# inputs start at the first block's state, so its first evaluation starts
# from a settled precharge. A block is a precharge phase, in which the inputs
# move to the block's state one at a time, and an evaluate phase. A closing
# precharge phase raises and lowers each input alone, for the pin's own
# energy and capacitance.
#
# A rail next to a dynamic node charges the internal node below it when it
# rises in precharge, and every precharge recharges the nodes that a high
# rail joins to a dynamic node, so in a dual-rail cell the pin energy of
# such a rail depends on what went before. Before each closing phase, quiet
# blocks (no output true) therefore discharge every internal node through
# the foot, and the true rails close before the complement rails, each set
# after its own discharge.
proc deck::timeline {definition} {
    variable settle
    variable slot

    set inputs [dict get $definition inputs]
    set blocks [blocks $definition]
    set closings [list $inputs]
    set quiet {}
    set rails [dict get $definition rails]
    if {[llength $rails]} {
        set closings [list [lmap pair $rails {lindex $pair 0}] [lmap pair $rails {lindex $pair 1}]]
        set quiet [lmap state [discharges $definition] {list kind quiet state $state}]
    }

    set play [dict create edges [dict create CLK 0] events {} time 0.0 clock 0 \
        current [dict get [lindex $blocks 0] state]]
    foreach input $inputs {
        dict set play edges $input [dict get $play current $input]
    }
    play $definition play $blocks
    foreach list $closings {
        play $definition play $quiet
        closing $definition play $list
    }
    return [dict create edges [dict get $play edges] events [dict get $play events] \
        end [expr {[dict get $play time] + $settle}]]
}

# Legal states with no output true that together join every internal node
# to the foot, taken greedily, the state that reaches most new nodes first
proc deck::discharges {definition} {
    set graph [dict get $definition graph]
    set devices [dict get $graph devices]
    set dynamic [dict values [dict get $graph outputs]]
    set inputs [dict get $definition inputs]
    set internal {}
    foreach device $devices {
        foreach node [lrange $device 1 2] {
            if {$node ni $dynamic && $node ne "foot" && $node ni $internal} {
                lappend internal $node
            }
        }
    }

    set reaches {}
    foreach state [cells::states $inputs] {
        if {![cells::legal $definition $state]} continue
        set values [dict merge $state {CLK 1}]
        set quiet 1
        dict for {output function} [dict get $definition outputs] {
            if {[cells::evaluate $function $values]} {
                set quiet 0
            }
        }
        if {!$quiet} continue
        set reached {foot}
        set grown 1
        while {$grown} {
            set grown 0
            foreach device $devices {
                lassign $device input upper lower
                if {![dict get $state $input]} continue
                foreach {from to} [list $upper $lower $lower $upper] {
                    if {$from in $reached && $to ni $reached && $to ni $dynamic} {
                        lappend reached $to
                        set grown 1
                    }
                }
            }
        }
        lappend reaches [list $state [lmap node $internal {expr {$node in $reached ? $node : [continue]}}]]
    }

    set chosen {}
    set left $internal
    while {[llength $left]} {
        set best {}
        set most 0
        foreach entry $reaches {
            lassign $entry state nodes
            set new [llength [lmap node $nodes {expr {$node in $left ? $node : [continue]}}]]
            if {$new > $most} {
                set most $new
                set best $entry
            }
        }
        if {!$most} {
            error "no quiet legal state discharges [join $left {, }]"
        }
        lappend chosen [lindex $best 0]
        set left [lmap node $left {expr {$node in [lindex $best 1] ? [continue] : $node}}]
    }
    return $chosen
}

# Blocks played one after another from the running time
proc deck::play {definition playVar blocks} {
    variable settle
    variable slot
    variable evaluate
    variable data_at
    upvar 1 $playVar play

    set precharge [expr {$settle + [llength [dict get $definition inputs]] * $slot}]
    foreach block $blocks {
        set start [dict get $play time]
        if {[dict get $play clock]} {
            dict with play {
                dict lappend edges CLK [list $start 0]
            }
        }
        foreach change [changes $definition [dict get $play current] [dict get $block state]] {
            lassign $change input index value
            dict with play {
                dict lappend edges $input [list [expr {$start + $settle + $index * $slot}] $value]
                dict set current $input $value
            }
        }
        set rise [expr {$start + $precharge}]
        set fall [expr {$rise + $evaluate}]
        set state [dict get $block state]
        set new {}
        switch [dict get $block kind] {
            clock {
                set output [dict get $block output]
                lappend new [list kind clock_rise output $output at $rise until $fall state $state]
                lappend new [list kind clock_fall output $output at $fall until [expr {$fall + $settle}] state $state]
            }
            data {
                set input [dict get $block input]
                set at [expr {$rise + $data_at}]
                dict with play {
                    dict lappend edges $input [list $at 1]
                    dict set current $input 1
                }
                lappend new [list kind data_rise output [dict get $block output] input $input \
                    at $at until $fall state [dict merge $state [list $input 1]]]
            }
            idle {
                lappend new [list kind idle_rise at $rise until $fall state $state]
                lappend new [list kind idle_fall at $fall until [expr {$fall + $settle}] state $state]
            }
            quiet {}
        }
        dict with play {
            dict lappend edges CLK [list $rise 1]
            lappend events {*}$new
            set time $fall
            set clock 1
        }
    }
}

# A closing precharge phase: CLK falls, any input still high falls, and
# each input of the list rises and falls alone
proc deck::closing {definition playVar inputs} {
    variable settle
    variable slot
    upvar 1 $playVar play

    set start [dict get $play time]
    if {[dict get $play clock]} {
        dict with play {
            dict lappend edges CLK [list $start 0]
            set clock 0
        }
    }
    set idle [dict map {input value} [dict get $play current] {expr 0}]
    set changes [changes $definition [dict get $play current] $idle]
    foreach change $changes {
        lassign $change input index value
        dict with play {
            dict lappend edges $input [list [expr {$start + $settle + $index * $slot}] $value]
            dict set current $input $value
        }
    }
    set at [expr {$start + $settle + [llength $changes] * $slot}]
    foreach input $inputs {
        foreach value {1 0} kind {pin_rise pin_fall} {
            dict with play {
                dict lappend edges $input [list $at $value]
                lappend events [list kind $kind input $input at $at until [expr {$at + $slot}] \
                    state [dict replace $current $input $value]]
            }
            set at [expr {$at + $slot}]
        }
    }
    dict set play time $at
}

# PWL of a source from its starting level and edges, a straight ramp of the
# given 20 to 80 % slew
proc deck::pwl {edges slew vdd} {
    return "pwl([join [lmap value [pwl_points $edges $slew] {
        expr {[string is double -strict $value] ? $value * $vdd : $value}
    }]])"
}

proc deck::pwl_points {edges slew} {
    set ramp [expr {$slew / 0.6}]
    set edges [lassign $edges level]
    set points [list 0 $level]
    foreach edge $edges {
        lassign $edge time value
        if {$value == $level} {
            error "edge at $time ns does not change the level"
        }
        lappend points [format %.6gn $time] $level [format %.6gn [expr {$time + $ramp}]] $value
        set level $value
    }
    return $points
}

# The same edges as a vector for alter, in seconds and volts
proc deck::pwl_vector {edges slew vdd} {
    set values {}
    foreach {time level} [pwl_points $edges $slew] {
        lappend values [format %.6g [expr {[string trimright $time n] * 1e-9}]] [expr {$level * $vdd}]
    }
    return [join $values]
}

# MEASURES
# Measure commands of one copy after one transient, as pairs of the command
# and the name it prints. Names carry the event and the table point. Each
# output's events probe that output and its own dynamic node.
proc deck::measures {timeline nodes copy index vdd} {
    set half [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set clk p${copy}_clk
    set result {}
    set number 0
    foreach event [dict get $timeline events] {
        set at [format %.6gn [dict get $event at]]
        set until [format %.6gn [dict get $event until]]
        set name e${number}_p$index
        lappend result "meas tran q_$name integ i(vp${copy}_vpwr) from=$at to=$until" q_$name
        if {[dict exists $event output]} {
            set output [dict get $event output]
            set y p${copy}_[string tolower $output]
            set dynamic xp$copy.[dict get $nodes $output]
        }
        switch [dict get $event kind] {
            clock_rise {
                lappend result "meas tran d_$name trig v($clk) val=$half rise=1 td=$at targ v($y) val=$half rise=1 td=$at" d_$name
                lappend result "meas tran s_$name trig v($y) val=$low rise=1 td=$at targ v($y) val=$high rise=1 td=$at" s_$name
                lappend result "meas tran w_$name trig v($clk) val=$half rise=1 td=$at targ v($dynamic) val=[expr {0.1 * $vdd}] fall=1 td=$at" w_$name
            }
            data_rise {
                set from p${copy}_[string tolower [dict get $event input]]
                lappend result "meas tran d_$name trig v($from) val=$half rise=1 td=$at targ v($y) val=$half rise=1 td=$at" d_$name
                lappend result "meas tran s_$name trig v($y) val=$low rise=1 td=$at targ v($y) val=$high rise=1 td=$at" s_$name
            }
            clock_fall {
                lappend result "meas tran d_$name trig v($clk) val=$half fall=1 td=$at targ v($y) val=$half fall=1 td=$at" d_$name
                lappend result "meas tran s_$name trig v($y) val=$high fall=1 td=$at targ v($y) val=$low fall=1 td=$at" s_$name
                lappend result "meas tran w_$name trig v($clk) val=$half fall=1 td=$at targ v($dynamic) val=[expr {0.9 * $vdd}] rise=1 td=$at" w_$name
            }
            idle_rise - idle_fall {
                lappend result "meas tran c_$name integ i(vp${copy}_clk) from=$at to=$until" c_$name
            }
            pin_rise - pin_fall {
                lappend result "meas tran c_$name integ i(vp${copy}_[string tolower [dict get $event input]]) from=$at to=$until" c_$name
            }
        }
        incr number
    }
    return $result
}

# Ports of the cell's subcircuit in the netlist
proc deck::ports {netlist cell} {
    if {![file isfile $netlist]} {
        error "$cell: no extracted netlist $netlist (run signoff extract first)"
    }
    set in [open $netlist]
    set text [read $in]
    close $in
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> ports]} {
        error "$cell: $netlist has no subcircuit $cell"
    }
    return [string trim $ports]
}

# DECK
# One ngspice session for one cell at one corner: an operating point for the
# leakage of every legal state, then one transient for each slew, in which
# every load has its own copy of the cell, sources and supply.
proc deck::write {cell definition drive corner netlist models path} {
    variable slews
    variable loads
    variable max_step
    variable split_events

    set inputs [dict get $definition inputs]
    set outputs [dict keys [dict get $definition outputs]]
    set nodes [dict get $definition nodes]
    set vdd [dict get $corner vdd]
    set ports [ports $netlist $cell]
    foreach pin [concat $inputs CLK $outputs VPWR VGND VNB] {
        if {$pin ni $ports} {
            error "$cell: port $pin is not on the subcircuit in $netlist"
        }
    }
    if {![dict exists $loads $drive]} {
        error "$cell: no load points for drive $drive"
    }
    set timeline [timeline $definition]
    set edges [dict get $timeline edges]

    # A long timeline runs one slew a session, so its sessions share the
    # cores, at the cost of loading the models once a slew
    set events_per_point [llength [dict get $timeline events]]
    set split [expr {$events_per_point > $split_events}]

    set lines {}
    lappend lines "$cell characterisation at [dict get $corner name]"
    lappend lines ".lib [list $models] [dict get $corner process]"
    lappend lines ".include [list $netlist]"
    lappend lines ".temp [dict get $corner temp]"
    # The tight truncation tolerance keeps edge timing within 0.5 % of a 2 ps step run
    lappend lines ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
    lappend lines ""

    # LEAKAGE
    # One copy of the cell whose DC sources are set state by state. The node
    # set starts every operating point precharged, so a state that only the
    # keeper holds is found held, and a state whose pull-down is on evaluates.
    set connections [dict create VPWR leak_vpwr VGND 0 VNB 0]
    foreach output $outputs {
        dict set connections $output leak_[string tolower $output]
    }
    lappend lines "vleak_vpwr leak_vpwr 0 $vdd"
    foreach pin [concat CLK $inputs] {
        dict set connections $pin leak_[string tolower $pin]
        lappend lines "vleak_[string tolower $pin] leak_[string tolower $pin] 0 0"
    }
    lappend lines "xleak [join [lmap port $ports {dict get $connections $port}]] $cell"
    set precharged [lmap output $outputs {format "v(xleak.%s)=%s" [dict get $nodes $output] $vdd}]
    set low [lmap output $outputs {format "v(leak_%s)=0" [string tolower $output]}]
    lappend lines ".nodeset [join [concat $precharged $low]]"
    set leakage {}
    set number 0
    foreach state [cells::states [concat CLK $inputs]] {
        if {![cells::legal $definition $state]} continue
        set power "$vdd * i(vleak_vpwr)"
        set settings {}
        dict for {pin value} $state {
            lappend settings "alter vleak_[string tolower $pin] [expr {$value * $vdd}]"
            if {$value} {
                append power " + $vdd * i(vleak_[string tolower $pin])"
            }
        }
        set levels {}
        set high {}
        foreach output $outputs {
            lappend levels $output leak_[string tolower $output]_$number
            lappend high $output [cells::evaluate [dict get $definition outputs $output] $state]
        }
        lappend leakage [list name leak_$number outputs $levels state $state \
            high $high settings $settings power "-($power)"]
        incr number
    }
    lappend lines ""

    # TABLE POINTS
    # One copy of the cell for each load, the load on every output. Each slew
    # is its own transient, with the sources altered in between, which takes
    # fewer time points than every slew in one transient.
    set points {}
    set copies [dict get $loads $drive]
    set sources {}
    set source_pins [dict create]
    for {set copy 0} {$copy < [llength $copies]} {incr copy} {
        set connections [dict create VPWR p${copy}_vpwr VGND 0 VNB 0]
        foreach output $outputs {
            dict set connections $output p${copy}_[string tolower $output]
        }
        lappend lines "vp${copy}_vpwr p${copy}_vpwr 0 $vdd"
        foreach pin [concat CLK $inputs] {
            set node p${copy}_[string tolower $pin]
            dict set connections $pin $node
            lappend lines "vp${copy}_[string tolower $pin] $node 0 [pwl [dict get $edges $pin] [lindex $slews 0] $vdd]"
            lappend sources [list vp${copy}_[string tolower $pin] $pin]
            dict set source_pins vp${copy}_[string tolower $pin] $pin
        }
        lappend lines "xp$copy [join [lmap port $ports {dict get $connections $port}]] $cell"
        foreach output $outputs {
            set node p${copy}_[string tolower $output]
            lappend lines "c$node $node 0 [lindex $copies $copy]p"
        }
    }
    lappend lines ""

    # CONTROL
    set head $lines
    lappend lines ".control"
    lappend lines "option gmin=1e-15"
    foreach state $leakage {
        lappend lines {*}[dict get $state settings]
        lappend lines "op"
        lappend lines "let [dict get $state name] = [dict get $state power]"
        dict for {output name} [dict get $state outputs] {
            lappend lines "let $name = v(leak_[string tolower $output])"
        }
        lappend lines "print [dict get $state name] [join [dict values [dict get $state outputs]]]"
    }
    lappend lines "option gmin=1e-12"

    set measures {}
    set parts {}
    set part_measures {}
    set number 0
    foreach slew $slews {
        if {$number && $split} {
            # The finished session, and a new one whose sources start at this slew
            lappend lines "echo deck done" "quit" ".endc" ".end"
            lappend parts [list $path $lines $part_measures]
            set path [file rootname [lindex $parts 0 0]].slew$number.sp
            set part_measures {}
            set lines [lmap line $head {
                if {[regexp {^(vleak_|xleak |\.nodeset )} $line]} {
                    # the leakage copy runs in the first session only
                    continue
                } elseif {[regexp {^(vp\d+_\S+ \S+ 0 )pwl\(} $line -> prefix]} {
                    set pin [dict get $source_pins [lindex $line 0]]
                    format "%s%s" $prefix [pwl [dict get $edges $pin] $slew $vdd]
                } else {
                    set line
                }
            }]
            lappend lines ".control" "option gmin=1e-12"
        } elseif {$number} {
            foreach source $sources {
                lassign $source name pin
                lappend lines "alter @$name\[pwl\] = \[ [pwl_vector [dict get $edges $pin] $slew $vdd] \]"
            }
        }
        lappend lines "tran 1p [format %.6gn [dict get $timeline end]] 0 [format %.6gn $max_step]"
        for {set copy 0} {$copy < [llength $copies]} {incr copy} {
            set index [llength $points]
            lappend points [list index $index slew $slew load [lindex $copies $copy]]
            foreach {line name} [measures $timeline $nodes $copy $index $vdd] {
                lappend lines $line
                lappend measures $name
                lappend part_measures $name
            }
        }
        lappend lines "destroy all"
        incr number
    }
    lappend lines "echo deck done"
    lappend lines "quit"
    lappend lines ".endc"
    lappend lines ".end"
    lappend parts [list $path $lines $part_measures]

    foreach part $parts {
        lassign $part file text
        set out [open $file w]
        puts $out [join $text \n]
        close $out
    }
    return [dict create points $points events [dict get $timeline events] leakage $leakage \
        measures $measures vdd $vdd \
        parts [lmap part $parts {list [lindex $part 0] [lindex $part 2]}]]
}

# Inputs with a data arc to each output, in pin order, as a dict of output
# and inputs
proc deck::arcs {definition} {
    set arcs [dict create]
    foreach output [dict keys [dict get $definition outputs]] {
        dict set arcs $output {}
    }
    foreach block [blocks $definition] {
        if {[dict get $block kind] ne "data"} continue
        set output [dict get $block output]
        if {[dict get $block input] ni [dict get $arcs $output]} {
            dict lappend arcs $output [dict get $block input]
        }
    }
    return $arcs
}
