source [file join [file dirname [file normalize [info script]]] network.tcl]

namespace eval cells {
    variable library [dict create]
    variable footers [dict create]

    # FUNCTIONS
    # Each evaluate network is a series-parallel expression ("&" in series,
    # the left operand nearer the dynamic node) or a device graph, read by
    # gen/network.tcl. The Liberty and Verilog functions are derived from
    # the network and must equal the function written here. A single-output
    # function writes "function"; a function with several outputs writes
    # "outputs", one function for each output pin. A dual-rail function names
    # its rail pairs and is only defined on legal inputs, with no pair high
    # on both rails.
    variable functions {
        and2 {
            template dom_and2
            inputs   {A B}
            network  {A & B}
            function {CLK & A & B}
        }
        ao21 {
            template dom_ao21
            inputs   {A1 A2 B1}
            network  {(A1 & A2) | B1}
            function {CLK & ((A1 & A2) | B1)}
        }
        maj3 {
            template  dom_maj3
            inputs    {A B C}
            network   {(A & B) | (C & (A | B))}
            function  {CLK & ((A & B) | (B & C) | (A & C))}
            precharge {n2}
        }
        xor3 {
            template dom_xor3_dr
            inputs   {A A_N B B_N C C_N}
            precharge {odd even}
            eval_fingers {x1 1 x2 1 x4 1}
            rails    {{A A_N} {B B_N} {C C_N}}
            network {
                outputs {Y dynamic Y_N dynamic_n}
                devices {
                    {A n_a foot} {A_N n_an foot}
                    {B odd n_an} {B even n_a} {B_N odd n_a} {B_N even n_an}
                    {C_N dynamic odd} {C dynamic even} {C dynamic_n odd} {C_N dynamic_n even}
                }
            }
            outputs {
                Y   {CLK & ((A & B_N & C_N) | (A_N & B & C_N) | (A_N & B_N & C) | (A & B & C))}
                Y_N {CLK & ((A_N & B_N & C_N) | (A & B & C_N) | (A & B_N & C) | (A_N & B & C))}
            }
        }
    }

    # FIELDS
    variable required {function drive keeper_ratio}
    variable optional {w_eval w_pre w_nout l_eval table}
    variable drives {x1 1 x2 2 x4 4}
    variable eval_fingers {x1 1 x2 1 x4 2}   ;# x4's dynamic node carries four output fingers

    # DEFAULT SIZES
    variable sizes {
        w_eval 0.84
        w_pre  0.42
        w_nout 0.42
        w_pout 1.0
        l_gate 0.15
        l_eval 0.15
    }

    # Largest sizes that the slice template has room for
    variable room {
        w_eval 0.84
        w_pre  0.55
        w_nout 0.65
        w_keep 0.80
        l_keep 4.0
        l_eval 0.18
    }
}

# One line of library.tcl
proc cell {name args} {
    if {[llength $args] % 2} {
        error "$name: fields must come in name and value pairs"
    }
    if {[dict exists $cells::library $name]} {
        error "$name: cell is listed twice"
    }
    dict set cells::library $name $args
}

# One footer line of library.tcl, read by gen/footers.tcl
proc footer {name args} {
    if {[llength $args] % 2} {
        error "$name: fields must come in name and value pairs"
    }
    if {[dict exists $cells::footers $name] || [dict exists $cells::library $name]} {
        error "$name: cell is listed twice"
    }
    dict set cells::footers $name $args
}

proc cells::load {path} {
    variable library
    variable footers
    set library [dict create]
    set footers [dict create]
    source $path
    return $library
}

# Points a side of a cell's Liberty tables
proc cells::table_points {params} {
    return [expr {[dict exists $params table] ? [dict get $params table] : 5}]
}

proc cells::is_number {value} {
    return [expr {[string is double -strict $value] && $value > 0}]
}

# Checks one parameter set and returns the full device plan, or an error
# naming the cell and the field. Nothing is written before this passes.
proc cells::plan {name params} {
    variable functions
    variable required
    variable optional
    variable drives
    variable sizes
    variable room

    foreach field [dict keys $params] {
        if {$field ni $required && $field ni $optional} {
            error "$name: unknown field '$field'"
        }
    }
    foreach field $required {
        if {![dict exists $params $field]} {
            error "$name: missing field '$field'"
        }
    }
    set function [dict get $params function]
    if {![dict exists $functions $function]} {
        error "$name: unknown function '$function'"
    }
    set drive [dict get $params drive]
    if {![dict exists $drives $drive]} {
        error "$name: unknown drive '$drive' (field 'drive' takes x1, x2 or x4)"
    }
    foreach field [concat keeper_ratio $optional] {
        if {[dict exists $params $field] && ![is_number [dict get $params $field]]} {
            error "$name: field '$field' is not a positive number: '[dict get $params $field]'"
        }
    }
    if {[dict exists $params table] && [dict get $params table] ni {4 5}} {
        error "$name: field 'table' takes 4 or 5 points a side, not '[dict get $params table]'"
    }
    set definition [dict get $functions $function]
    set expected "[dict get $definition template]_$drive"
    if {$name ne $expected} {
        error "$name: name does not match function and drive (expected $expected)"
    }
    check_rails $name $definition

    set plan [dict merge $sizes [dict filter $params key w_*] [dict filter $params key l_*]]
    dict set plan fingers [dict get $drives $drive]
    # A doubled xor3 tree crosses six nets at its densest place, where the
    # cell has five node tracks, so its x4 keeps one evaluate finger.
    set fingers_of [expr {[dict exists $definition eval_fingers] ? [dict get $definition eval_fingers] : $cells::eval_fingers}]
    dict set plan eval_fingers [dict get $fingers_of $drive]
    dict set plan pins [dict get $definition inputs]
    dict set plan network [network $function]
    dict set plan outputs [dict keys [written $definition]]
    # A cell with two dynamic nodes has an output stage at each end of its
    # evaluate diffusion, and a foot finger beside each stage's ground contact.
    set stages [llength [dict get $plan outputs]]
    if {$stages > 2} {
        error "$name: [llength [dict get $plan outputs]] outputs, and the layout draws one or two"
    }
    dict set plan foot_fingers [expr {$stages == 2 ? max(2, [dict get $plan eval_fingers]) : [dict get $plan eval_fingers]}]
    set nodes [expr {[dict exists $definition precharge] ? [dict get $definition precharge] : {}}]
    set internal [network::internal [dict get $plan network]]
    foreach node $nodes {
        if {$node ni $internal} {
            error "$name: secondary precharge on '$node', which is not an internal node of the evaluate network ([join $internal {, }])"
        }
    }
    dict set plan template_precharged $nodes
    dict set plan precharged $nodes
    if {[dict get $plan l_eval] < [dict get $plan l_gate] - 1e-9} {
        error "$name: field 'l_eval' is under the least length [dict get $plan l_gate] um"
    }

    # Keeper W/L is the ratio times the W/L of one evaluate device, all its
    # fingers together. A strong keeper widens at least length, a weak one
    # stretches at least width.
    set l_gate [dict get $plan l_gate]
    set aspect [expr {[dict get $params keeper_ratio] * [dict get $plan eval_fingers] \
        * [dict get $plan w_eval] / [dict get $plan l_eval]}]
    set least $template::least_width
    if {$aspect * $l_gate >= $least} {
        dict set plan w_keep [template::snap [expr {$aspect * $l_gate}]]
        dict set plan l_keep $l_gate
    } else {
        dict set plan w_keep $least
        dict set plan l_keep [template::snap [expr {$least / $aspect}]]
    }

    foreach field {w_eval w_pre w_nout w_pout w_keep} {
        set value [dict get $plan $field]
        if {$value < $least - 1e-9} {
            error "$name: field '$field' gives a device $value um wide, under the least width $least um"
        }
    }
    foreach {field limit} $room {
        if {[dict get $plan $field] > $limit + 1e-9} {
            error "$name: field '$field' gives [dict get $plan $field] um, over the $limit um that the template has room for"
        }
    }
    if {[dict get $plan w_nout] > [dict get $plan w_eval] + 1e-9} {
        error "$name: field 'w_nout' is wider than w_eval, which the layout does not allow"
    }
    return $plan
}

# Instance sizes for the schematic template
proc cells::devices {plan} {
    dict with plan {}
    set devices [dict create]
    # The first output's stage keeps the plain names, the others add _<pin>
    foreach output $outputs {
        set suffix [expr {$output eq [lindex $outputs 0] ? "" : "_$output"}]
        dict set devices MPRE$suffix  [list W $w_pre  L $l_gate m 1]
        if {$suffix eq ""} {
            dict set devices MFOOT [list W $w_eval L $l_gate m $foot_fingers]
        }
        dict set devices MKEEP$suffix [list W $w_keep L $l_keep m 1]
        dict set devices MPOUT$suffix [list W $w_pout L $l_gate m $fingers]
        dict set devices MNOUT$suffix [list W $w_nout L $l_gate m $fingers]
    }
    foreach name [network::names $network] {
        dict set devices $name [list W $w_eval L $l_eval m $eval_fingers]
    }
    foreach node $template_precharged {
        if {$node in $precharged} {
            dict set devices MPRE_$node [list W $w_pre L $l_gate m 1]
        } else {
            dict set devices MPRE_$node {omit 1}
        }
    }
    return $devices
}

# Value, 0 or 1, of a function such as "CLK & (A | B)" for a dict of pin
# values. Liberty's "+" and "*" are read as "|" and "&".
proc cells::evaluate {function values} {
    set expression [string map {+ | * &} $function]
    if {![regexp {^[A-Za-z0-9_&|!()\s]+$} $expression]} {
        error "cannot read function '$function'"
    }
    foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $expression] {
        if {![dict exists $values $name]} {
            error "function '$function' names $name, which has no value"
        }
    }
    set expression [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $expression {[dict get $values &]}]
    return [expr [subst -nobackslashes -novariables $expression] ? 1 : 0]
}

# Every assignment of 0 and 1 to a list of pins
proc cells::states {pins} {
    set states [list [dict create]]
    foreach pin $pins {
        set next {}
        foreach state $states {
            lappend next [dict merge $state [list $pin 0]] [dict merge $state [list $pin 1]]
        }
        set states $next
    }
    return $states
}

# DUAL RAIL
# Each rail of a pair is an input, and each input is in at most one pair
proc cells::check_rails {name definition} {
    if {![dict exists $definition rails]} {
        return
    }
    set inputs [dict get $definition inputs]
    set seen {}
    foreach pair [dict get $definition rails] {
        if {[llength $pair] != 2} {
            error "$name: rail pair '$pair' is not a true rail and its complement"
        }
        foreach rail $pair {
            if {$rail ni $inputs} {
                error "$name: rail $rail of pair {$pair} is not an input"
            }
            if {$rail in $seen} {
                error "$name: input $rail is in two rail pairs"
            }
            lappend seen $rail
        }
    }
    foreach input $inputs {
        if {$input ni $seen} {
            error "$name: input $input of a dual-rail function has no complement rail"
        }
    }
}

# "!(A & A_N) & ..." for a dual-rail function, "" where every state is legal
proc cells::legal_expression {definition} {
    if {![dict exists $definition rails]} {
        return ""
    }
    return [join [lmap pair [dict get $definition rails] {
        format {!(%s & %s)} {*}$pair
    }] " & "]
}

proc cells::legal {definition state} {
    if {![dict exists $definition rails]} {
        return 1
    }
    foreach pair [dict get $definition rails] {
        lassign $pair rail complement
        if {[dict exists $state $rail] && [dict exists $state $complement]
            && [dict get $state $rail] && [dict get $state $complement]} {
            return 0
        }
    }
    return 1
}

# Written functions, output pin to function
proc cells::written {definition} {
    if {[dict exists $definition outputs]} {
        return [dict get $definition outputs]
    }
    return [list Y [dict get $definition function]]
}

# Network graph of a function, checked against its written functions on
# every legal state
proc cells::network {function} {
    variable functions
    set definition [dict get $functions $function]
    set inputs [dict get $definition inputs]
    set rails [expr {[dict exists $definition rails] ? [dict get $definition rails] : {}}]
    set graph [network::read $function [dict get $definition network] $inputs]
    set written [written $definition]
    if {[lsort [dict keys $written]] ne [lsort [dict keys [dict get $graph outputs]]]} {
        error "function $function: network outputs [dict keys [dict get $graph outputs]]\
            differ from the written outputs [dict keys $written]"
    }
    foreach {output dynamic} [dict get $graph outputs] {
        set derived [network::function $graph $output $inputs $rails]
        foreach state [states [concat CLK $inputs]] {
            if {![legal $definition $state]} continue
            if {[evaluate $derived $state] != [evaluate [dict get $written $output] $state]} {
                error "function $function: network gives $output = $derived, which differs from\
                    [dict get $written $output] at [join [lmap {pin value} $state {list $pin=$value}]]"
            }
        }
    }
    return $graph
}

# The function table entry with the functions derived from the network:
# "outputs" (pin to function), "function" (the first output's), "nodes"
# (pin to dynamic node), "rails", "legal" and the network "graph"
proc cells::definition {function} {
    variable functions
    set definition [dict get $functions $function]
    set graph [network $function]
    set inputs [dict get $definition inputs]
    set rails [expr {[dict exists $definition rails] ? [dict get $definition rails] : {}}]
    set outputs [dict create]
    set nodes [dict create]
    foreach output [dict keys [written $definition]] {
        dict set outputs $output [network::function $graph $output $inputs $rails]
        dict set nodes $output [dict get $graph outputs $output]
    }
    dict set definition legal [legal_expression $definition]
    dict set definition rails $rails
    dict set definition graph $graph
    dict set definition outputs $outputs
    dict set definition nodes $nodes
    dict set definition function [dict get $outputs [lindex [dict keys $outputs] 0]]
    return $definition
}

proc cells::template {name params} {
    variable functions
    return [dict get $functions [dict get $params function] template]
}
