namespace eval deck {
    # TABLE POINTS
    variable slews {0.01 0.0531329 0.122474 0.282311 0.650743}   ;# ns, 20 to 80 %
    variable loads {
        x1 {0.0005 0.0013055 0.0034085 0.0088993 0.0232356}
        x2 {0.0005 0.0034085 0.0088993 0.0232356 0.0606665}
        x4 {0.0005 0.0034085 0.0232356 0.0606665 0.158396}
    }                                                            ;# pF

    # A 4 by 4 table leaves out one slew and one load of each drive, never
    # the point that the datasheets and Verilog models quote
    variable coarse {slew 0.0531329 x1 0.0013055 x2 0.0088993 x4 0.0606665}

    # SEQUENCE TIMING, ns
    variable margin 2.5       ;# settling time after the full ramp of each edge
    variable grid 0.001       ;# phases are whole multiples of this

    # SIMULATION
    variable method trap
    variable trtol 1.0
    variable trtol_at {0.01 0.15 0.650743 0.5}   ;# tighter at the fastest and slowest slews
    variable max_step 0.25                       ;# ns
}

# Slews and loads of a table of 5 or 4 points a side
proc deck::axes {drive size} {
    variable slews
    variable loads
    variable coarse
    if {![dict exists $loads $drive]} {
        error "no load points for drive $drive"
    }
    set points [dict get $loads $drive]
    switch -- $size {
        5 { return [list $slews $points] }
        4 {
            return [list [lsearch -all -inline -exact -not $slews [dict get $coarse slew]] \
                [lsearch -all -inline -exact -not $points [dict get $coarse $drive]]]
        }
    }
    error "tables of $size points a side are not written"
}

proc deck::trtol {slew} {
    variable trtol
    variable trtol_at
    return [expr {[dict exists $trtol_at $slew] ? [dict get $trtol_at $slew] : $trtol}]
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
# block's state, as a list of input, slot and value, each change in a slot
# of its own. Single-rail inputs change in pin order. Where the cell has
# rails, the falls come first and the rises follow, so that no state
# between two blocks has both rails of a pair high.
proc deck::changes {definition current state} {
    set changes {}
    set order [list [list 0 1]]
    if {[llength [dict get $definition rails]]} {
        set order {0 1}
    }
    foreach values $order {
        foreach input [dict get $definition inputs] {
            set value [dict get $state $input]
            if {$value in $values && $value != [dict get $current $input]} {
                lappend changes [list $input [llength $changes] $value]
            }
        }
    }
    return $changes
}

# Length of every phase at one slew: the full ramp and the settling margin,
# rounded up to the grid
proc deck::phase {slew} {
    variable margin
    variable grid
    set length [expr {$slew / 0.6 + $margin}]
    return [expr {ceil($length / $grid - 1e-6) * $grid}]
}

# TIMELINE
# Edges of every source and the times of the events that are measured, at
# one slew. The inputs start at the first block's state, so its first
# evaluation starts from a settled precharge. A block is a precharge phase,
# in which the inputs move to the block's state, and an evaluate phase. A
# closing precharge phase raises and lowers each input alone, for the pin's
# own energy and capacitance. Every edge is followed by one phase, the full
# ramp and the settling margin, before the next.
#
# A rail next to a dynamic node charges the internal node below it when it
# rises in precharge, and every precharge recharges the nodes that a high
# rail joins to a dynamic node, so in a dual-rail cell the pin energy of
# such a rail depends on what went before. Before each closing phase, quiet
# blocks (no output true) therefore discharge every internal node through
# the foot, and the true rails close before the complement rails, each set
# after its own discharge.
proc deck::timeline {definition slew} {
    set inputs [dict get $definition inputs]
    set blocks [blocks $definition]
    set closings [list $inputs]
    set quiet {}
    set rails [dict get $definition rails]
    if {[llength $rails]} {
        set closings [list [lmap pair $rails {lindex $pair 0}] [lmap pair $rails {lindex $pair 1}]]
        set quiet [lmap state [discharges $definition] {list kind quiet state $state}]
    }

    set phase [phase $slew]
    set play [dict create edges [dict create CLK 0] events {} time 0.0 clock 0 phase $phase \
        current [dict get [lindex $blocks 0] state]]
    foreach input $inputs {
        dict set play edges $input [dict get $play current $input]
    }
    play $definition play $blocks
    foreach list $closings {
        play $definition play $quiet
        closing $definition play $list
    }
    set timeline [dict create edges [dict get $play edges] events [dict get $play events] \
        end [expr {[dict get $play time] + $phase}] slew $slew]
    check_phases $timeline
    return $timeline
}

# Every edge of a timeline must be followed by at least the full ramp and the
# settling margin before the next edge of any source and before the end
proc deck::check_phases {timeline} {
    variable margin
    set slew [dict get $timeline slew]
    set least [expr {$slew / 0.6 + $margin}]
    set times {}
    dict for {pin list} [dict get $timeline edges] {
        foreach edge [lrange $list 1 end] {
            lappend times [lindex $edge 0]
        }
    }
    set times [lsort -real -unique $times]
    lappend times [dict get $timeline end]
    for {set index 1} {$index < [llength $times]} {incr index} {
        set from [lindex $times [expr {$index - 1}]]
        set length [expr {[lindex $times $index] - $from}]
        if {$length < $least - 1e-9} {
            error [format "phase of %.4g ns from %.6g ns is shorter than the ramp and settling margin, %.4g ns at slew %g ns" \
                $length $from $least $slew]
        }
    }
}

# Legal states with no output true that together join every internal node
# to the foot, taken greedily, the state that reaches most new nodes first.
# A node with a secondary precharge pfet is high after every precharge, so
# it is left out, and so is a state with a high input on such a node: the
# precharge after it would recharge the nodes that it discharged.
proc deck::discharges {definition} {
    set graph [dict get $definition graph]
    set devices [dict get $graph devices]
    set dynamic [dict values [dict get $graph outputs]]
    set inputs [dict get $definition inputs]
    set precharged [expr {[dict exists $definition precharge] ? [dict get $definition precharge] : {}}]
    set internal [lmap node [network::internal $graph] {expr {$node in $precharged ? [continue] : $node}}]

    set reaches {}
    foreach state [cells::states $inputs] {
        if {![cells::legal $definition $state]} continue
        set touches 0
        foreach device $devices {
            lassign $device input upper lower
            if {[dict get $state $input] && ($upper in $precharged || $lower in $precharged)} {
                set touches 1
            }
        }
        if {$touches} continue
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
    upvar 1 $playVar play
    set phase [dict get $play phase]

    foreach block $blocks {
        set start [dict get $play time]
        if {[dict get $play clock]} {
            dict with play {
                dict lappend edges CLK [list $start 0]
            }
        }
        set slots 0
        foreach change [changes $definition [dict get $play current] [dict get $block state]] {
            lassign $change input index value
            dict with play {
                dict lappend edges $input [list [expr {$start + ($index + 1) * $phase}] $value]
                dict set current $input $value
            }
            set slots [expr {max($slots, $index + 1)}]
        }
        set rise [expr {$start + ($slots + 1) * $phase}]
        set fall [expr {$rise + $phase}]
        set state [dict get $block state]
        set new {}
        switch [dict get $block kind] {
            clock {
                set output [dict get $block output]
                lappend new [list kind clock_rise output $output at $rise until $fall state $state]
                lappend new [list kind clock_fall output $output at $fall until [expr {$fall + $phase}] state $state]
            }
            data {
                set input [dict get $block input]
                set at $fall
                set fall [expr {$at + $phase}]
                dict with play {
                    dict lappend edges $input [list $at 1]
                    dict set current $input 1
                }
                lappend new [list kind data_rise output [dict get $block output] input $input \
                    at $at until $fall state [dict merge $state [list $input 1]]]
            }
            idle {
                lappend new [list kind idle_rise at $rise until $fall state $state]
                lappend new [list kind idle_fall at $fall until [expr {$fall + $phase}] state $state]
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
    upvar 1 $playVar play
    set phase [dict get $play phase]

    set start [dict get $play time]
    if {[dict get $play clock]} {
        dict with play {
            dict lappend edges CLK [list $start 0]
            set clock 0
        }
    }
    set idle [dict map {input value} [dict get $play current] {expr 0}]
    set slots 0
    foreach change [changes $definition [dict get $play current] $idle] {
        lassign $change input index value
        dict with play {
            dict lappend edges $input [list [expr {$start + ($index + 1) * $phase}] $value]
            dict set current $input $value
        }
        set slots [expr {max($slots, $index + 1)}]
    }
    set at [expr {$start + ($slots + 1) * $phase}]
    foreach input $inputs {
        foreach value {1 0} kind {pin_rise pin_fall} {
            dict with play {
                dict lappend edges $input [list $at $value]
                lappend events [list kind $kind input $input at $at until [expr {$at + $phase}] \
                    state [dict replace $current $input $value]]
            }
            set at [expr {$at + $phase}]
        }
    }
    dict set play time [expr {$at - $phase}]
}

# HELD STATES
# One clock block's evaluation from a settled precharge: the inputs hold
# the block's state from the operating point on, and CLK rises after one
# phase. An internal node that a high input joins to the dynamic node
# creeps up long after a precharge phase of the sequence has ended, so the
# sequence alone leaves less charge on it than a held input does. The
# precharge after the evaluation is not run, because evaluate discharges
# every node that it recharges.
proc deck::held_timeline {definition block slew} {
    if {[dict get $block kind] ne "clock"} {
        error "only clock blocks are run from a held state"
    }
    set phase [phase $slew]
    set state [dict get $block state]
    set play [dict create edges [dict create CLK 0] events {} time 0.0 clock 0 phase $phase current $state]
    foreach input [dict get $definition inputs] {
        dict set play edges $input [dict get $state $input]
    }
    play $definition play [list $block]
    set events [lmap event [dict get $play events] {
        expr {[dict get $event kind] eq "clock_rise" ? [dict replace $event held 1] : [continue]}
    }]
    set timeline [dict create edges [dict get $play edges] events $events \
        end [dict get $play time] slew $slew]
    check_phases $timeline
    return $timeline
}

# Clock blocks that also run from a held state: all but the sequence's
# first, which starts from the operating point already
proc deck::held_blocks {definition} {
    set blocks [blocks $definition]
    return [lmap block [lrange $blocks 1 end] {
        expr {[dict get $block kind] eq "clock" ? $block : [continue]}
    }]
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
        lappend points [format %.9gn $time] $level [format %.9gn [expr {$time + $ramp}]] $value
        set level $value
    }
    return $points
}

# The same points as a vector for ngspice's alter, times in seconds
proc deck::alter_points {edges slew vdd} {
    return [join [lmap value [pwl_points $edges $slew] {
        if {[string match *n $value]} {
            format %.9ge-9 [string trimright $value n]
        } else {
            expr {$value * $vdd}
        }
    }]]
}

# MEASURES
# Measure commands of one copy after one transient, as pairs of the command
# and the name it prints. Names carry the event and the table point, events
# being numbered from first. Each output's events probe that output and its
# own dynamic node.
proc deck::measures {timeline nodes copy index vdd {first 0}} {
    set half [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set clk p${copy}_clk
    set result {}
    set number $first
    foreach event [dict get $timeline events] {
        set at [format %.9gn [dict get $event at]]
        set until [format %.9gn [dict get $event until]]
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

# Ports of the cell's subcircuit, every one of the given pins among them
proc deck::cell_ports {netlist cell pins} {
    set ports [ports $netlist $cell]
    foreach pin $pins {
        if {$pin ni $ports} {
            error "$cell: port $pin is not on the subcircuit in $netlist"
        }
    }
    return $ports
}

# DECK
# The ngspice sessions of one cell at one corner: one for each slew, in
# which every load has its own copy of the cell, sources and supply, and
# one that takes an operating point for the leakage of every legal state.
# The models are given as SPICE lines.
proc deck::write {cell definition drive corner netlist models path {size 5}} {
    variable max_step
    variable method

    set inputs [dict get $definition inputs]
    set outputs [dict keys [dict get $definition outputs]]
    set nodes [dict get $definition nodes]
    set vdd [dict get $corner vdd]
    set ports [cell_ports $netlist $cell [concat $inputs CLK $outputs VPWR VGND VNB]]
    if {[catch {axes $drive $size} axes]} {
        error "$cell: $axes"
    }
    lassign $axes slews copies

    set head {}
    lappend head "$cell characterisation at [dict get $corner name]"
    lappend head {*}$models
    lappend head ".include [list $netlist]"
    lappend head ".temp [dict get $corner temp]"
    lappend head ".option noinit klu method=$method reltol=1e-3 chgtol=1e-16"
    lappend head ""

    # LEAKAGE
    # One copy of the cell whose DC sources are set state by state. The node
    # set starts every operating point precharged, so a state that only the
    # keeper holds is found held, and a state whose pull-down is on evaluates.
    set circuit {}
    set connections [dict create VPWR leak_vpwr VGND 0 VNB 0]
    foreach output $outputs {
        dict set connections $output leak_[string tolower $output]
    }
    lappend circuit "vleak_vpwr leak_vpwr 0 $vdd"
    foreach pin [concat CLK $inputs] {
        dict set connections $pin leak_[string tolower $pin]
        lappend circuit "vleak_[string tolower $pin] leak_[string tolower $pin] 0 0"
    }
    lappend circuit "xleak [join [lmap port $ports {dict get $connections $port}]] $cell"
    set precharged [lmap output $outputs {format "v(xleak.%s)=%s" [dict get $nodes $output] $vdd}]
    set low [lmap output $outputs {format "v(leak_%s)=0" [string tolower $output]}]
    lappend circuit ".nodeset [join [concat $precharged $low]]" ""

    set leakage {}
    set control {}
    lappend control "option gmin=1e-15"
    set number 0
    foreach state [cells::states [concat CLK $inputs]] {
        if {![cells::legal $definition $state]} continue
        set power "$vdd * i(vleak_vpwr)"
        dict for {pin value} $state {
            lappend control "alter vleak_[string tolower $pin] [expr {$value * $vdd}]"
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
        lappend control "op" "let leak_$number = -($power)"
        dict for {output name} $levels {
            lappend control "let $name = v(leak_[string tolower $output])"
        }
        lappend control "print leak_$number [join [dict values $levels]]"
        lappend leakage [list name leak_$number outputs $levels state $state high $high]
        incr number
    }

    # TABLE POINTS
    # A session a slew plays the sequence on one copy a load, then runs
    # every held block on the same copies, each from its own operating
    # point. The held events follow the sequence's in the slew's event list.
    set points {}
    set measures {}
    set parts {}
    set events [dict create]
    set held_blocks [held_blocks $definition]
    foreach slew $slews {
        set number [llength $parts]
        set timeline [timeline $definition $slew]
        set edges [dict get $timeline edges]
        set lines [linsert $head end-1 ".option trtol=[trtol $slew]"]
        set base [llength $points]
        for {set copy 0} {$copy < [llength $copies]} {incr copy} {
            set connections [dict create VPWR p${copy}_vpwr VGND 0 VNB 0]
            foreach output $outputs {
                dict set connections $output p${copy}_[string tolower $output]
            }
            lappend lines "vp${copy}_vpwr p${copy}_vpwr 0 $vdd"
            foreach pin [concat CLK $inputs] {
                set node p${copy}_[string tolower $pin]
                dict set connections $pin $node
                lappend lines "vp${copy}_[string tolower $pin] $node 0 [pwl [dict get $edges $pin] $slew $vdd]"
            }
            lappend lines "xp$copy [join [lmap port $ports {dict get $connections $port}]] $cell"
            foreach output $outputs {
                set node p${copy}_[string tolower $output]
                lappend lines "c$node $node 0 [lindex $copies $copy]p"
            }
            lappend points [list index [expr {$base + $copy}] slew $slew load [lindex $copies $copy]]
        }
        lappend lines "" ".control" "option gmin=1e-12"
        lappend lines "tran 1p [format %.9gn [dict get $timeline end]] 0 [format %.6gn $max_step]"
        set part_measures {}
        for {set copy 0} {$copy < [llength $copies]} {incr copy} {
            foreach {line name} [measures $timeline $nodes $copy [expr {$base + $copy}] $vdd] {
                lappend lines $line
                lappend part_measures $name
            }
        }

        # Held blocks, at gmin 1e-15 because their internal nodes are held
        set slew_events [dict get $timeline events]
        if {[llength $held_blocks]} {
            lappend lines "option gmin=1e-15"
        }
        foreach block $held_blocks {
            set held [held_timeline $definition $block $slew]
            set first [llength $slew_events]
            lappend slew_events {*}[dict get $held events]
            lappend lines "destroy all"
            for {set copy 0} {$copy < [llength $copies]} {incr copy} {
                dict for {pin pin_edges} [dict get $held edges] {
                    lappend lines "alter @vp${copy}_[string tolower $pin]\[pwl\] = \[ [alter_points $pin_edges $slew $vdd] \]"
                }
            }
            lappend lines "tran 1p [format %.9gn [dict get $held end]] 0 [format %.6gn $max_step]"
            for {set copy 0} {$copy < [llength $copies]} {incr copy} {
                foreach {line name} [measures $held $nodes $copy [expr {$base + $copy}] $vdd $first] {
                    lappend lines $line
                    lappend part_measures $name
                }
            }
        }
        dict set events $slew $slew_events
        lappend lines "echo deck done" "quit" ".endc" ".end"
        lappend parts [list [file rootname $path].slew$number.sp $lines $part_measures]
        lappend measures {*}$part_measures
    }

    # The leakage copy has a session of its own, because in a table session
    # it would add a sixth copy of the cell to every transient
    set names {}
    foreach state $leakage {
        lappend names [dict get $state name] {*}[dict values [dict get $state outputs]]
    }
    lappend parts [list $path [concat $head $circuit ".control" $control \
        [list "echo deck done" "quit" ".endc" ".end"]] $names]

    foreach part $parts {
        lassign $part file text
        set out [open $file w]
        puts $out [join $text \n]
        close $out
    }
    return [dict create points $points events $events leakage $leakage \
        measures $measures vdd $vdd slews $slews loads $copies \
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
