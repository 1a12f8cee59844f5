source [file join [file dirname [file normalize [info script]]] network.tcl]

namespace eval cells {
    variable library [dict create]

    # FUNCTIONS
    # Each evaluate network is a series-parallel expression ("&" in series,
    # the left operand nearer the dynamic node) or a device graph, read by
    # gen/network.tcl. The Liberty and Verilog functions are derived from
    # the network and must equal the function written here.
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
    }

    # FIELDS
    variable required {function drive keeper_ratio}
    variable optional {w_eval w_pre w_nout l_eval}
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
        w_keep 0.60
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

proc cells::load {path} {
    variable library
    set library [dict create]
    source $path
    return $library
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
    set definition [dict get $functions $function]
    set expected "[dict get $definition template]_$drive"
    if {$name ne $expected} {
        error "$name: name does not match function and drive (expected $expected)"
    }

    set plan [dict merge $sizes [dict filter $params key w_*] [dict filter $params key l_*]]
    dict set plan fingers [dict get $drives $drive]
    dict set plan eval_fingers [dict get $cells::eval_fingers $drive]
    dict set plan pins [dict get $definition inputs]
    dict set plan network [network $function]
    # The layout has no room yet to route a secondary precharge pfet beside
    # two evaluate fingers, so only single-finger cells carry one.
    set nodes [expr {[dict exists $definition precharge] ? [dict get $definition precharge] : {}}]
    dict set plan template_precharged $nodes
    dict set plan precharged [expr {[dict get $plan eval_fingers] == 1 ? $nodes : {}}]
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
    dict set devices MPRE  [list W $w_pre  L $l_gate m 1]
    dict set devices MFOOT [list W $w_eval L $l_gate m $eval_fingers]
    dict set devices MKEEP [list W $w_keep L $l_keep m 1]
    dict set devices MPOUT [list W $w_pout L $l_gate m $fingers]
    dict set devices MNOUT [list W $w_nout L $l_gate m $fingers]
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

# Network graph of a function, checked against its written function
proc cells::network {function} {
    variable functions
    set definition [dict get $functions $function]
    set inputs [dict get $definition inputs]
    set graph [network::read $function [dict get $definition network] $inputs]
    foreach {output dynamic} [dict get $graph outputs] {
        set derived [network::function $graph $output $inputs]
        foreach state [states [concat CLK $inputs]] {
            if {[evaluate $derived $state] != [evaluate [dict get $definition function] $state]} {
                error "function $function: network gives $derived, which differs from\
                    [dict get $definition function] at [join [lmap {pin value} $state {list $pin=$value}]]"
            }
        }
    }
    return $graph
}

# The function table entry with the functions derived from the network
proc cells::definition {function} {
    variable functions
    set definition [dict get $functions $function]
    set graph [network $function]
    dict set definition function [network::function $graph Y [dict get $definition inputs]]
    return $definition
}

proc cells::template {name params} {
    variable functions
    return [dict get $functions [dict get $params function] template]
}
