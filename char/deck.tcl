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
}

# ARCS
# A clock arc for each minimal vector that makes the output true, and a data
# arc for each input and each side state in which that input alone decides
# the output. The Liberty delay of an arc is the slowest of its side states.
# Evaluation is slowest through one path, but precharge is slowest with every
# input high, when every internal node hangs on the dynamic node, so that
# state gets a clock arc as well.
proc deck::blocks {function inputs} {
    set blocks {}
    set every [dict create]
    foreach state [cells::states $inputs] {
        set values [dict merge $state {CLK 1}]
        if {![cells::evaluate $function $values]} continue
        set minimal 1
        set all 1
        dict for {pin value} $state {
            if {$value && [cells::evaluate $function [dict merge $values [list $pin 0]]]} {
                set minimal 0
            }
            if {!$value} {
                set all 0
            }
        }
        if {$minimal} {
            lappend blocks [list kind clock state $state]
        } elseif {$all} {
            set every $state
        }
    }
    if {[dict size $every]} {
        lappend blocks [list kind clock state $every]
    }
    foreach input $inputs {
        set others [lsearch -all -inline -exact -not $inputs $input]
        foreach side [cells::states $others] {
            set low [dict merge $side [list $input 0 CLK 1]]
            set high [dict merge $side [list $input 1 CLK 1]]
            if {![cells::evaluate $function $low] && [cells::evaluate $function $high]} {
                lappend blocks [list kind data input $input state [dict merge $side [list $input 0]]]
            }
        }
    }
    if {![llength $blocks]} {
        error "function '$function' gives no arc"
    }
    set idle [dict create]
    foreach input $inputs {
        dict set idle $input 0
    }
    if {[cells::evaluate $function [dict merge $idle {CLK 1}]]} {
        error "function '$function' is true with every input low"
    }
    lappend blocks [list kind idle state $idle]
    return $blocks
}

# TIMELINE
# Edges of every source and the times of the events that are measured. The
# inputs start at the first block's state, so its first evaluation starts
# from a settled precharge. A block is a precharge phase, in which the inputs
# move to the block's state one at a time, and an evaluate phase. A closing
# precharge phase raises and lowers each input alone, for the pin's own
# energy and capacitance.
proc deck::timeline {function inputs} {
    variable settle
    variable slot
    variable evaluate
    variable data_at

    set blocks [blocks $function $inputs]
    set precharge [expr {$settle + [llength $inputs] * $slot}]
    set edges [dict create CLK 0]
    set current [dict get [lindex $blocks 0] state]
    foreach input $inputs {
        dict set edges $input [dict get $current $input]
    }
    set events {}
    set time 0.0
    foreach block $blocks {
        set start $time
        if {$start > 0} {
            dict lappend edges CLK [list $start 0]
        }
        set index 0
        foreach input $inputs {
            set value [dict get $block state $input]
            if {$value != [dict get $current $input]} {
                set at [expr {$start + $settle + $index * $slot}]
                dict lappend edges $input [list $at $value]
                dict set current $input $value
            }
            incr index
        }
        set rise [expr {$start + $precharge}]
        dict lappend edges CLK [list $rise 1]
        set fall [expr {$rise + $evaluate}]
        switch [dict get $block kind] {
            clock {
                lappend events [list kind clock_rise at $rise until $fall state [dict get $block state]]
                lappend events [list kind clock_fall at $fall until [expr {$fall + $settle}] state [dict get $block state]]
            }
            data {
                set input [dict get $block input]
                set at [expr {$rise + $data_at}]
                dict lappend edges $input [list $at 1]
                dict set current $input 1
                lappend events [list kind data_rise input $input at $at until $fall \
                    state [dict merge [dict get $block state] [list $input 1]]]
            }
            idle {
                lappend events [list kind idle_rise at $rise until $fall state [dict get $block state]]
                lappend events [list kind idle_fall at $fall until [expr {$fall + $settle}] state [dict get $block state]]
            }
        }
        set time $fall
    }
    dict lappend edges CLK [list $time 0]

    # Closing precharge phase
    dict for {input value} $current {
        if {$value} {
            error "function '$function': $input is still high after the idle block"
        }
    }
    set at [expr {$time + $settle}]
    foreach input $inputs {
        foreach value {1 0} kind {pin_rise pin_fall} {
            dict lappend edges $input [list $at $value]
            lappend events [list kind $kind input $input at $at until [expr {$at + $slot}] \
                state [dict replace $current $input $value]]
            set at [expr {$at + $slot}]
        }
    }
    return [dict create edges $edges events $events end [expr {$at + $settle}]]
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
# and the name it prints. Names carry the event and the table point.
proc deck::measures {timeline copy index vdd} {
    set half [expr {$vdd / 2.0}]
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set y p${copy}_y
    set clk p${copy}_clk
    set result {}
    set number 0
    foreach event [dict get $timeline events] {
        set at [format %.6gn [dict get $event at]]
        set until [format %.6gn [dict get $event until]]
        set name e${number}_p$index
        lappend result "meas tran q_$name integ i(vp${copy}_vpwr) from=$at to=$until" q_$name
        switch [dict get $event kind] {
            clock_rise {
                lappend result "meas tran d_$name trig v($clk) val=$half rise=1 td=$at targ v($y) val=$half rise=1 td=$at" d_$name
                lappend result "meas tran s_$name trig v($y) val=$low rise=1 td=$at targ v($y) val=$high rise=1 td=$at" s_$name
                lappend result "meas tran w_$name trig v($clk) val=$half rise=1 td=$at targ v(xp$copy.dynamic) val=[expr {0.1 * $vdd}] fall=1 td=$at" w_$name
            }
            data_rise {
                set from p${copy}_[string tolower [dict get $event input]]
                lappend result "meas tran d_$name trig v($from) val=$half rise=1 td=$at targ v($y) val=$half rise=1 td=$at" d_$name
                lappend result "meas tran s_$name trig v($y) val=$low rise=1 td=$at targ v($y) val=$high rise=1 td=$at" s_$name
            }
            clock_fall {
                lappend result "meas tran d_$name trig v($clk) val=$half fall=1 td=$at targ v($y) val=$half fall=1 td=$at" d_$name
                lappend result "meas tran s_$name trig v($y) val=$high fall=1 td=$at targ v($y) val=$low fall=1 td=$at" s_$name
                lappend result "meas tran w_$name trig v($clk) val=$half fall=1 td=$at targ v(xp$copy.dynamic) val=[expr {0.9 * $vdd}] rise=1 td=$at" w_$name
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
# leakage of every state, then one transient for each slew, in which every
# load has its own copy of the cell, sources and supply.
proc deck::write {cell inputs function drive corner netlist models path} {
    variable slews
    variable loads
    variable max_step

    set vdd [dict get $corner vdd]
    set ports [ports $netlist $cell]
    foreach pin [concat $inputs CLK Y VPWR VGND VNB] {
        if {$pin ni $ports} {
            error "$cell: port $pin is not on the subcircuit in $netlist"
        }
    }
    if {![dict exists $loads $drive]} {
        error "$cell: no load points for drive $drive"
    }
    set timeline [timeline $function $inputs]
    set edges [dict get $timeline edges]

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
    set nodes [dict create VPWR leak_vpwr VGND 0 VNB 0 Y leak_y]
    lappend lines "vleak_vpwr leak_vpwr 0 $vdd"
    foreach pin [concat CLK $inputs] {
        dict set nodes $pin leak_[string tolower $pin]
        lappend lines "vleak_[string tolower $pin] leak_[string tolower $pin] 0 0"
    }
    lappend lines "xleak [join [lmap port $ports {dict get $nodes $port}]] $cell"
    lappend lines ".nodeset v(xleak.dynamic)=$vdd v(leak_y)=0"
    set leakage {}
    set number 0
    foreach state [cells::states [concat CLK $inputs]] {
        set power "$vdd * i(vleak_vpwr)"
        set settings {}
        dict for {pin value} $state {
            lappend settings "alter vleak_[string tolower $pin] [expr {$value * $vdd}]"
            if {$value} {
                append power " + $vdd * i(vleak_[string tolower $pin])"
            }
        }
        lappend leakage [list name leak_$number output leak_y_$number state $state \
            high [cells::evaluate $function $state] settings $settings power "-($power)"]
        incr number
    }
    lappend lines ""

    # TABLE POINTS
    # One copy of the cell for each load. Each slew is its own transient, with
    # the sources altered in between, which takes fewer time points than
    # every slew in one transient.
    set points {}
    set copies [dict get $loads $drive]
    set sources {}
    for {set copy 0} {$copy < [llength $copies]} {incr copy} {
        set nodes [dict create VPWR p${copy}_vpwr VGND 0 VNB 0 Y p${copy}_y]
        lappend lines "vp${copy}_vpwr p${copy}_vpwr 0 $vdd"
        foreach pin [concat CLK $inputs] {
            set node p${copy}_[string tolower $pin]
            dict set nodes $pin $node
            lappend lines "vp${copy}_[string tolower $pin] $node 0 [pwl [dict get $edges $pin] [lindex $slews 0] $vdd]"
            lappend sources [list vp${copy}_[string tolower $pin] $pin]
        }
        lappend lines "xp$copy [join [lmap port $ports {dict get $nodes $port}]] $cell"
        lappend lines "cp$copy p${copy}_y 0 [lindex $copies $copy]p"
    }
    lappend lines ""

    # CONTROL
    lappend lines ".control"
    lappend lines "option gmin=1e-15"
    foreach state $leakage {
        lappend lines {*}[dict get $state settings]
        lappend lines "op"
        lappend lines "let [dict get $state name] = [dict get $state power]"
        lappend lines "let [dict get $state output] = v(leak_y)"
        lappend lines "print [dict get $state name] [dict get $state output]"
    }
    lappend lines "option gmin=1e-12"

    set measures {}
    set number 0
    foreach slew $slews {
        if {$number} {
            foreach source $sources {
                lassign $source name pin
                lappend lines "alter @$name\[pwl\] = \[ [pwl_vector [dict get $edges $pin] $slew $vdd] \]"
            }
        }
        lappend lines "tran 1p [format %.6gn [dict get $timeline end]] 0 [format %.6gn $max_step]"
        for {set copy 0} {$copy < [llength $copies]} {incr copy} {
            set index [llength $points]
            lappend points [list index $index slew $slew load [lindex $copies $copy]]
            foreach {line name} [measures $timeline $copy $index $vdd] {
                lappend lines $line
                lappend measures $name
            }
        }
        lappend lines "destroy all"
        incr number
    }
    lappend lines "echo deck done"
    lappend lines "quit"
    lappend lines ".endc"
    lappend lines ".end"

    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    return [dict create points $points events [dict get $timeline events] leakage $leakage \
        measures $measures vdd $vdd]
}
