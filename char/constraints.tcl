namespace eval constraints {
    # SWEEP, ns
    variable slew   0.122474  ;# CLK and data, 20 to 80 %, the middle of the table
    variable first  -0.03     ;# earliest coarse fall of the input after CLK rises
    variable step   0.06      ;# between coarse offsets
    variable count  14        ;# coarse offsets
    variable fine   2         ;# offsets inside each bracket
    variable rounds 4         ;# bisection rounds over the coarse offsets
    variable settle 0.5       ;# evaluate time after the latest fall
    variable charge 0.4       ;# least precharge before CLK rises
    variable gap    0.05      ;# least time the input stays high
    variable max_step 0.2

    # LIMITS, share of VDD
    variable droop 0.1        ;# the noise limit on a precharged node
    variable evaluated 0.1    ;# node level of a finished evaluation, as in the evaluate width
}

# CASES
# Each input, output and side state in which that input alone turns the
# output true, the state in pin order with the input high
proc constraints::cases {definition} {
    set inputs [dict get $definition inputs]
    set cases {}
    dict for {output function} [dict get $definition outputs] {
        foreach input $inputs {
            set others [lsearch -all -inline -exact -not $inputs $input]
            foreach side [cells::states $others] {
                set state [dict create]
                foreach pin $inputs {
                    dict set state $pin [expr {$pin eq $input ? 1 : [dict get $side $pin]}]
                }
                if {![cells::legal $definition $state]} continue
                set low [dict merge $state [list $input 0 CLK 1]]
                set high [dict merge $state {CLK 1}]
                if {![cells::evaluate $function $low] && [cells::evaluate $function $high]} {
                    lappend cases [dict create input $input output $output state $state]
                }
            }
        }
    }
    if {![llength $cases]} {
        error "no input alone turns an output true"
    }
    return $cases
}

proc constraints::offsets {} {
    variable first
    variable step
    variable count
    set offsets {}
    for {set index 0} {$index < $count} {incr index} {
        lappend offsets [expr {$first + $index * $step}]
    }
    return $offsets
}

# TIMELINE
# Blocks of a case and an offset of the input's fall from CLK rising. The
# layout depends only on the range of offsets (low to high), so that an
# offset can also be a vector that the control block sets at run time. An
# empty offset drops the input as CLK falls, for the reference evaluation.
# Side inputs change at the start of a case, falls before rises, so that a
# dual-rail cell never sees both rails of a pair high.
proc constraints::timeline {definition cases blocks low high} {
    variable slew
    variable settle
    variable charge
    variable gap
    set ramp [expr {$slew / 0.6}]
    set inputs [dict get $definition inputs]
    set lead [expr {4 * $ramp + max($charge, $gap - $low)}]
    set evaluate [expr {max($high, 0.0) + $ramp + $settle}]

    set edges [dict create CLK {}]
    set levels [dict create]
    foreach pin $inputs {
        dict set edges $pin {}
        dict set levels $pin 0
    }
    set windows {}
    set time [expr {$ramp / 2}]
    foreach block $blocks {
        lassign $block number offset
        set case [lindex $cases $number]
        set input [dict get $case input]
        set target [dict replace [dict get $case state] $input 0]
        foreach value {0 1} at [list [expr {$time + $ramp}] [expr {$time + 2 * $ramp}]] {
            foreach pin $inputs {
                if {[dict get $target $pin] == $value && [dict get $levels $pin] != $value} {
                    dict lappend edges $pin [list $at $value]
                    dict set levels $pin $value
                }
            }
        }
        dict lappend edges $input [list [expr {$time + 3 * $ramp}] 1]
        set rise [expr {$time + $lead}]
        set fall [expr {$rise + $evaluate}]
        dict lappend edges CLK [list $rise 1] [list $fall 0]
        if {$offset eq ""} {
            dict lappend edges $input [list $fall 0]
        } elseif {[string is double -strict $offset]} {
            dict lappend edges $input [list [expr {$rise + $offset}] 0]
        } else {
            dict lappend edges $input [list [list $offset $rise] 0]
        }
        dict set levels $input 0
        lappend windows [list $rise $fall]
        set time $fall
    }
    return [dict create edges $edges windows $windows end [expr {$time + $ramp + 0.2}]]
}

# PWL points in seconds and volts. An edge at a vector's time adds two let
# lines to linesVar and is substituted when the source is altered.
proc constraints::points {edges vdd linesVar} {
    variable slew
    upvar 1 $linesVar lines
    set half [expr {$slew / 1.2}]
    set points {0 0}
    set level 0
    foreach edge $edges {
        lassign $edge time value
        if {[llength $time] == 2} {
            lassign $time name add
            set number [llength $lines]
            lappend lines [format "let e%d = %s + %.6g" $number $name [expr {($add - $half) * 1e-9}]]
            lappend lines [format "let e%d = %s + %.6g" [expr {$number + 1}] $name [expr {($add + $half) * 1e-9}]]
            lappend points "\$&e$number" [expr {$level * $vdd}] "\$&e[expr {$number + 1}]" [expr {$value * $vdd}]
        } else {
            lappend points [format %.6g [expr {($time - $half) * 1e-9}]] [expr {$level * $vdd}] \
                [format %.6g [expr {($time + $half) * 1e-9}]] [expr {$value * $vdd}]
        }
        set level $value
    }
    return $points
}

# BISECTION
# Grid index that a round probes inside an interval of grid indices from
# low to high, where -1 and the count stand for the ends past the grid. An
# interval already closed to one step is probed at the end that the grid
# holds, and that minimum is dropped.
proc constraints::probe {low high} {
    if {$high - $low > 1} {
        return [expr {($low + $high) / 2}]
    }
    return [expr {$low < 0 ? $high : $low}]
}

# Each round at least halves an interval, rounding up, so the rounds close
# the count plus one steps of the grid, both ends past it included, when
# 2 ** rounds is no less than that
proc constraints::check_rounds {count rounds} {
    if {![string is integer -strict $count] || $count < 1} {
        error "the coarse grid needs a whole number of offsets, not '$count'"
    }
    if {![string is integer -strict $rounds] || $rounds < 1} {
        error "the bisection needs a whole number of rounds, not '$rounds'"
    }
    if {2 ** $rounds < $count + 1} {
        error "$rounds rounds of bisection do not close a grid of $count offsets"
    }
}

# Control lines that set the probe of one interval (c0_s, the droop
# crossing of case 0) for a round, by the rule of constraints::probe, and
# print its offset in s
proc constraints::bisect {name round low step} {
    return [list \
        "let ${name}open = (${name}hi - ${name}lo) gt 1" \
        "let ${name}i$round = ${name}open * floor((${name}lo + ${name}hi) / 2) + (1 - ${name}open) * (${name}lo + (${name}lo lt 0))" \
        [format "let %so%d = %.6g + %si%d * %.6g" $name $round [expr {$low * 1e-9}] $name $round [expr {$step * 1e-9}]] \
        "print ${name}o$round"]
}

# Control lines that move one end of an interval to the probe of a round:
# the lower end where the minimum is still above the level, the upper end
# where it is not. open is 1, or the vector that is 0 once the interval is
# closed.
proc constraints::narrow {name round minimum level open} {
    set above [format "(%s gt %.6g)" $minimum $level]
    return [list \
        "let ${name}lo = ${name}lo + $open * $above * (${name}i$round - ${name}lo)" \
        "let ${name}hi = ${name}hi + $open * (1 - $above) * (${name}i$round - ${name}hi)"]
}

# A transient starts a plot of its own, in which the vectors of the plot
# before are not found, so an interval crosses each transient in variables.
# Returns the lines that keep it and the lines that restore it.
proc constraints::carry {name round} {
    set kept {}
    set restored {}
    foreach vector [list lo hi open i$round] {
        lappend kept "set $name$vector = \$&$name$vector"
        lappend restored "let $name$vector = \$$name$vector"
    }
    return [list $kept $restored]
}

# DECK
# One session for one cell at one corner, with one copy of the cell at the
# drive's middle load and the cases one after another. The offsets of the
# coarse grid are bisected for the two crossings of each case, one
# transient a round: the first round probes the middle of the grid for both
# crossings and holds the reference evaluations, and each later round one
# offset for each crossing. The fine transient then places points inside
# the two brackets. models is a list of SPICE lines.
proc constraints::write {cell definition drive corner netlist models path} {
    variable slew
    variable droop
    variable evaluated
    variable fine
    variable step
    variable rounds
    variable max_step

    set inputs [dict get $definition inputs]
    set outputs [dict keys [dict get $definition outputs]]
    set nodes [dict get $definition nodes]
    set vdd [dict get $corner vdd]
    set ports [deck::cell_ports $netlist $cell [concat $inputs CLK $outputs VPWR VGND VNB]]
    if {[catch {deck::axes $drive 5} axes]} {
        error "$cell: $axes"
    }
    set load [lindex $axes 1 2]
    set cases [cases $definition]
    set offsets [offsets]
    set count [llength $offsets]
    check_rounds $count $rounds
    set ramp [expr {$slew / 0.6}]
    set above [expr {(1.0 - $droop) * $vdd}]
    set below [expr {$evaluated * $vdd}]
    set middle [probe -1 $count]
    set low [lindex $offsets 0]
    set high [lindex $offsets end]

    # BLOCKS
    set first {}
    set refined {}
    for {set number 0} {$number < [llength $cases]} {incr number} {
        lappend first [list $number [lindex $offsets $middle]] [list $number {}]
        foreach kind {s t} {
            for {set point 1} {$point <= $fine} {incr point} {
                lappend refined [list $number c${number}_$kind$point]
            }
        }
    }
    set timeline [timeline $definition $cases $first $low $high]
    set refine [timeline $definition $cases $refined [expr {$low - $step}] [expr {$high + $step}]]

    set lines {}
    lappend lines "$cell input fall constraints at [dict get $corner name]"
    lappend lines {*}$models
    lappend lines ".include [list $netlist]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=7"
    lappend lines ""
    set connections [dict create VPWR vpwr VGND 0 VNB 0]
    lappend lines "vvpwr vpwr 0 $vdd"
    foreach pin [concat CLK $inputs] {
        set node in_[string tolower $pin]
        dict set connections $pin $node
        set points [points [dict get $timeline edges $pin] $vdd lines]
        lappend lines "v$node $node 0 pwl([join $points])"
    }
    foreach output $outputs {
        dict set connections $output out_[string tolower $output]
    }
    lappend lines "x0 [join [lmap port $ports {dict get $connections $port}]] $cell"
    foreach output $outputs {
        lappend lines "cout_[string tolower $output] out_[string tolower $output] 0 ${load}p"
    }
    lappend lines ""

    # FIRST ROUND
    set measures {}
    lappend lines ".control"
    lappend lines "tran 1p [format %.6gn [dict get $timeline end]] 0 [format %.6gn $max_step]"
    foreach block $first window [dict get $timeline windows] {
        lassign $block number offset
        lassign $window rise fall
        set node x0.[dict get $nodes [dict get [lindex $cases $number] output]]
        set from [format %.6gn [expr {$rise - $ramp / 2}]]
        if {$offset eq ""} {
            lappend lines [format "meas tran c%d_ref trig v(in_clk) val=%.6g rise=1 td=%s targ v(%s) val=%.6g fall=1 td=%s" \
                $number [expr {$vdd / 2.0}] $from $node $below $from]
            lappend measures c${number}_ref
        } else {
            set to [format %.6gn [expr {$fall - $ramp / 2}]]
            lappend lines "meas tran c${number}_m1 min v($node) from=$from to=$to"
            lappend measures c${number}_m1
        }
    }
    for {set number 0} {$number < [llength $cases]} {incr number} {
        foreach kind {s t} level [list $above $below] {
            set name c${number}_$kind
            lappend lines "let ${name}lo = -1" "let ${name}hi = $count" "let ${name}i1 = $middle"
            lappend lines {*}[narrow $name 1 c${number}_m1 $level 1]
        }
    }

    # LATER ROUNDS
    # Each interval is bisected in the control block, and the offset of each
    # probe is printed so that the reader can follow the bisection
    for {set round 2} {$round <= $rounds} {incr round} {
        set blocks {}
        set kept {}
        set restored {}
        for {set number 0} {$number < [llength $cases]} {incr number} {
            foreach kind {s t} {
                set name c${number}_$kind
                lappend lines {*}[bisect $name $round $low $step]
                lappend measures ${name}o$round
                lappend blocks [list $number ${name}o$round]
                lassign [carry $name $round] keep restore
                lappend kept {*}$keep
                lappend restored {*}$restore
            }
        }
        lappend lines {*}$kept
        set probes [timeline $definition $cases $blocks $low $high]
        foreach pin [concat CLK $inputs] {
            set points [points [dict get $probes edges $pin] $vdd lines]
            lappend lines "alter @vin_[string tolower $pin]\[pwl\] = \[ [join $points] \]"
        }
        lappend lines "tran 1p [format %.6gn [dict get $probes end]] 0 [format %.6gn $max_step]"
        foreach block $blocks window [dict get $probes windows] {
            lassign $block number vector
            lassign $window rise fall
            set node x0.[dict get $nodes [dict get [lindex $cases $number] output]]
            set name [string range $vector 0 end-[string length o$round]]
            set from [format %.6gn [expr {$rise - $ramp / 2}]]
            set to [format %.6gn [expr {$fall - $ramp / 2}]]
            lappend lines "meas tran ${name}m$round min v($node) from=$from to=$to"
            lappend measures ${name}m$round
        }
        lappend lines {*}$restored
        for {set number 0} {$number < [llength $cases]} {incr number} {
            foreach kind {s t} level [list $above $below] {
                set name c${number}_$kind
                lappend lines {*}[narrow $name $round ${name}m$round $level ${name}open]
            }
        }
    }

    # BRACKETS
    # The upper end of each closed interval is the index of the first
    # offset past the crossing
    for {set number 0} {$number < [llength $cases]} {incr number} {
        foreach kind {s t} {
            lappend lines "let c${number}_${kind}n = c${number}_${kind}hi"
            for {set point 1} {$point <= $fine} {incr point} {
                set base [expr {($low - $step + $point * $step / ($fine + 1.0)) * 1e-9}]
                lappend lines [format "let c%d_%s%d = %.6g + c%d_%sn * %.6g" \
                    $number $kind $point $base $number $kind [expr {$step * 1e-9}]]
                lappend lines "print c${number}_$kind$point"
                lappend measures c${number}_$kind$point
            }
        }
    }

    # FINE TRANSIENT
    foreach pin [concat CLK $inputs] {
        set points [points [dict get $refine edges $pin] $vdd lines]
        lappend lines "alter @vin_[string tolower $pin]\[pwl\] = \[ [join $points] \]"
    }
    lappend lines "tran 1p [format %.6gn [dict get $refine end]] 0 [format %.6gn $max_step]"
    set counts [dict create]
    foreach block $refined window [dict get $refine windows] {
        set number [lindex $block 0]
        lassign $window rise fall
        set node x0.[dict get $nodes [dict get [lindex $cases $number] output]]
        set index [expr {[dict exists $counts $number] ? [dict get $counts $number] : 0}]
        dict set counts $number [expr {$index + 1}]
        set from [format %.6gn [expr {$rise - $ramp / 2}]]
        set to [format %.6gn [expr {$fall - $ramp / 2}]]
        lappend lines "meas tran c${number}_f$index min v($node) from=$from to=$to"
        lappend measures c${number}_f$index
    }
    lappend lines "echo deck done"
    lappend lines "quit"
    lappend lines ".endc"
    lappend lines ".end"

    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    return [dict create cell $cell corner [dict get $corner name] path $path vdd $vdd \
        cases $cases offsets $offsets step $step fine $fine rounds $rounds measures $measures]
}

# VALUES
# For each input, the greatest setup and hold over its cases
proc constraints::values {plan values} {
    return [worst [crossings $plan $values]]
}

# Each case with its setup, hold and reference time, in ns, from the probes
# of the bisection and the fine minima. Offsets count from CLK rising to the
# input falling. The setup is the offset at which the node droops by the
# noise limit, negated. The hold is the last offset at which the node still
# reaches the evaluated level, counted from CLK falling after the reference
# evaluation's CLK to node time. That time is left without the Liberty
# width's floor of a full CLK ramp, because a fast clock's least width
# comes close to it and the value is one number for every slew.
proc constraints::crossings {plan values} {
    variable droop
    variable evaluated

    set vdd [dict get $plan vdd]
    set step [dict get $plan step]
    set fine [dict get $plan fine]
    set rounds [dict get $plan rounds]
    set offsets [dict get $plan offsets]
    set count [llength $offsets]
    check_rounds $count $rounds
    set where "[dict get $plan cell] at [dict get $plan corner]"
    set levels [dict create s [expr {(1.0 - $droop) * $vdd}] t [expr {$evaluated * $vdd}]]
    set cases {}
    set number 0
    foreach case [dict get $plan cases] {
        set name c$number
        set label "$where, input [dict get $case input] to [dict get $case output]"

        # Each bisection again from its minima, checking the printed probes
        set probed [dict create]
        set ends [dict create]
        dict for {kind level} $levels {
            set low -1
            set high $count
            set points {}
            for {set round 1} {$round <= $rounds} {incr round} {
                set index [probe $low $high]
                if {$round == 1} {
                    set minimum [number $values ${name}_m1 $label]
                } else {
                    set offset [expr {[number $values ${name}_${kind}o$round $label] * 1e9}]
                    set expected [lindex $offsets $index]
                    if {abs($offset - $expected) > 1e-6} {
                        error [format "%s: probe %s%d is at %.6g ns where the bisection gives %.6g ns" \
                            $label $kind $round $offset $expected]
                    }
                    set minimum [number $values ${name}_${kind}m$round $label]
                }
                if {$high - $low <= 1} continue
                lappend points [list [lindex $offsets $index] $minimum]
                if {$minimum > $level} {
                    set low $index
                } else {
                    set high $index
                }
            }
            dict set probed $kind $points
            dict set ends $kind $high
        }

        # Fine minima, at the offsets that the brackets give
        set refined {}
        set index 0
        dict for {kind level} $levels {
            for {set point 1} {$point <= $fine} {incr point} {
                set offset [expr {[number $values ${name}_$kind$point $label] * 1e9}]
                set expected [expr {[lindex $offsets 0] + ([dict get $ends $kind] - 1 + $point / ($fine + 1.0)) * $step}]
                if {abs($offset - $expected) > 1e-6} {
                    error [format "%s: fine offset %s%d is %.6g ns where the coarse minima give %.6g ns" \
                        $label $kind $point $offset $expected]
                }
                lappend refined [list $offset [number $values ${name}_f$index $label]]
                incr index
            }
        }

        set reference [expr {[number $values ${name}_ref $label] * 1e9}]
        set crossing_s [crossing [lsort -real -index 0 [concat [dict get $probed s] $refined]] \
            [dict get $levels s] $step "$label: the droop of [expr {$droop * 100}] % of VDD"]
        set crossing_t [crossing [lsort -real -index 0 [concat [dict get $probed t] $refined]] \
            [dict get $levels t] $step "$label: the node at [expr {$evaluated * 100}] % of VDD"]
        lappend cases [dict merge $case [dict create setup [expr {-$crossing_s}] \
            hold [expr {$crossing_t - $reference}] reference $reference]]
        incr number
    }
    return $cases
}

proc constraints::number {values name label} {
    if {![dict exists $values $name]} {
        error "$label: no value for $name"
    }
    set value [dict get $values $name]
    if {![string is double -strict $value]} {
        error "$label: $name is not a number: '$value'"
    }
    return $value
}

# Offset at which the minima first reach a level, interpolated. A level
# reached at the first point, never reached, or left again within a coarse
# step is an error.
proc constraints::crossing {points level step label} {
    set previous {}
    foreach point $points {
        lassign $point offset minimum
        if {$minimum <= $level} {
            if {$previous eq ""} {
                error [format "%s is already reached at the first offset, %.6g ns" $label $offset]
            }
            foreach later $points {
                lassign $later at value
                if {$at > $offset && $at <= $offset + $step && $value > $level} {
                    error [format "%s is crossed more than once near %.6g ns" $label $offset]
                }
            }
            lassign $previous before above
            return [expr {$before + ($above - $level) / ($above - $minimum) * ($offset - $before)}]
        }
        set previous $point
    }
    error [format "%s is not reached at the last offset, %.6g ns" $label [lindex $previous 0]]
}

# For each input in case order, the greatest setup and the greatest hold
# over its cases, with the case that gave each
proc constraints::worst {cases} {
    set result [dict create]
    foreach case $cases {
        set input [dict get $case input]
        foreach key {setup hold} {
            if {![dict exists $result $input $key] || [dict get $case $key] > [dict get $result $input $key]} {
                dict set result $input $key [dict get $case $key]
                dict set result $input ${key}_case [dict remove $case setup hold reference]
            }
        }
    }
    return $result
}

# LIBERTY
# Timing groups of one input pin from its setup and hold in ns, indented
# for the inside of its pin group
proc constraints::liberty {constraint} {
    set lines {}
    foreach {type key} {setup_rising setup hold_falling hold} {
        set value [dict get $constraint $key]
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "$type: not a number: '$value'"
        }
        lappend lines "timing () \{"
        lappend lines "    related_pin : CLK;"
        lappend lines "    timing_type : $type;"
        lappend lines "    fall_constraint (scalar) \{"
        lappend lines "        values (\"[format %.7g $value]\");"
        lappend lines "    \}"
        lappend lines "\}"
    }
    return [join [lmap line $lines {string cat [string repeat " " 12] $line}] \n]
}
