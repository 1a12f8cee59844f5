namespace eval network {
    variable foot foot
    variable ground VGND
}

# EXPRESSIONS
# A series-parallel network such as "(A1 & A2) | B1" between a dynamic node
# and the foot. "&" puts devices in series, the left operand nearer the
# dynamic node, and "|" in parallel.

proc network::tokens {name text} {
    set tokens {}
    set rest [string trim $text]
    while {$rest ne ""} {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*(.*)$} $rest -> word rest]} {
            lappend tokens [list name $word]
        } elseif {[regexp {^([&|()])\s*(.*)$} $rest -> mark rest]} {
            lappend tokens [list $mark $mark]
        } else {
            error "function $name: cannot read network '$text' at '$rest'"
        }
    }
    return $tokens
}

proc network::parse {name text} {
    set tokens [tokens $name $text]
    set position 0
    set tree [parse_or $name $text $tokens position]
    if {$position < [llength $tokens]} {
        error "function $name: cannot read network '$text', unexpected '[lindex $tokens $position 1]'"
    }
    return $tree
}

proc network::parse_or {name text tokens positionVar} {
    upvar 1 $positionVar position
    set terms [list [parse_and $name $text $tokens position]]
    while {[lindex $tokens $position 0] eq "|"} {
        incr position
        lappend terms [parse_and $name $text $tokens position]
    }
    return [expr {[llength $terms] == 1 ? [lindex $terms 0] : [list or $terms]}]
}

proc network::parse_and {name text tokens positionVar} {
    upvar 1 $positionVar position
    set factors [list [parse_factor $name $text $tokens position]]
    while {[lindex $tokens $position 0] eq "&"} {
        incr position
        lappend factors [parse_factor $name $text $tokens position]
    }
    return [expr {[llength $factors] == 1 ? [lindex $factors 0] : [list and $factors]}]
}

proc network::parse_factor {name text tokens positionVar} {
    upvar 1 $positionVar position
    lassign [lindex $tokens $position] kind value
    switch -- $kind {
        name {
            incr position
            return [list input $value]
        }
        ( {
            incr position
            if {[lindex $tokens $position 0] eq ")"} {
                error "function $name: empty branch in network '$text'"
            }
            set tree [parse_or $name $text $tokens position]
            if {[lindex $tokens $position 0] ne ")"} {
                error "function $name: cannot read network '$text', no closing parenthesis"
            }
            incr position
            return $tree
        }
        default {
            error "function $name: empty branch in network '$text'"
        }
    }
}

# Devices {input upper lower} of a tree between two nodes. Internal nodes
# are numbered n1, n2 and so on in the order they are made.
proc network::expand {tree upper lower counterVar} {
    upvar 1 $counterVar counter
    lassign $tree kind body
    switch -- $kind {
        input {
            return [list [list $body $upper $lower]]
        }
        or {
            set devices {}
            foreach term $body {
                lappend devices {*}[expand $term $upper $lower counter]
            }
            return $devices
        }
        and {
            set devices {}
            set top $upper
            foreach factor [lrange $body 0 end-1] {
                set bottom n[incr counter]
                lappend devices {*}[expand $factor $top $bottom counter]
                set top $bottom
            }
            lappend devices {*}[expand [lindex $body end] $top $lower counter]
            return $devices
        }
    }
}

# GRAPHS
# The general form is a dict with "outputs" (output pin, dynamic node) and
# "devices" ({input upper lower} each). An expression is shorthand for a
# single output Y on the node "dynamic".
proc network::read {name spec inputs} {
    variable foot
    if {[dict exists $spec devices]} {
        set devices [dict get $spec devices]
        set outputs [expr {[dict exists $spec outputs] ? [dict get $spec outputs] : {Y dynamic}}]
    } else {
        if {[string trim $spec] eq ""} {
            error "function $name: empty branch in network ''"
        }
        set counter 0
        set devices [expand [parse $name $spec] dynamic $foot counter]
        set outputs {Y dynamic}
    }
    if {![llength $devices]} {
        error "function $name: network has no devices"
    }

    set used {}
    foreach device $devices {
        if {[llength $device] != 3} {
            error "function $name: device '$device' is not {input upper lower}"
        }
        lassign $device input upper lower
        if {$input ni $inputs} {
            error "function $name: a device is on '$input', which is not an input"
        }
        if {$upper eq $lower} {
            error "function $name: device on $input joins $upper to itself"
        }
        lappend used $input
    }
    foreach input $inputs {
        if {$input ni $used} {
            error "function $name: input $input drives no device"
        }
    }

    set graph [dict create outputs $outputs devices $devices]
    set reached {}
    dict for {output dynamic} $outputs {
        foreach path [paths $graph $dynamic] {
            foreach step $path {
                lappend reached [lindex $devices $step 1] [lindex $devices $step 2]
            }
        }
    }
    foreach device $devices {
        foreach node [lrange $device 1 2] {
            if {$node ni $reached} {
                error "function $name: node $node is on no path from a dynamic node to $foot"
            }
        }
    }
    return $graph
}

# Every simple path from one dynamic node to the foot, as lists of device
# indices. A path never passes through another dynamic node.
proc network::paths {graph dynamic} {
    variable foot
    set devices [dict get $graph devices]
    set others [lsearch -all -inline -exact -not [dict values [dict get $graph outputs]] $dynamic]
    set found {}
    walk $devices $others $dynamic [list $dynamic] {} found
    return $found
}

proc network::walk {devices others node visited path foundVar} {
    variable foot
    upvar 1 $foundVar found
    if {$node eq $foot} {
        lappend found $path
        return
    }
    set index 0
    foreach device $devices {
        lassign $device input upper lower
        set next ""
        if {$upper eq $node} {
            set next $lower
        } elseif {$lower eq $node} {
            set next $upper
        }
        if {$next ne "" && $next ni $visited && $next ni $others} {
            walk $devices $others $next [concat $visited [list $next]] [concat $path $index] found
        }
        incr index
    }
}

# Sum over conducting paths, each product in input order, as a function of
# CLK for one output, for example "CLK & ((A1 & A2) | B1)". A path that
# needs both rails of a dual-rail pair never conducts on a legal input, so
# its product is dropped.
proc network::function {graph output inputs {rails {}}} {
    set devices [dict get $graph devices]
    set products {}
    foreach path [paths $graph [dict get $graph outputs $output]] {
        set names {}
        foreach step $path {
            lappend names [lindex $devices $step 0]
        }
        set contradiction 0
        foreach pair $rails {
            if {[lindex $pair 0] in $names && [lindex $pair 1] in $names} {
                set contradiction 1
            }
        }
        if {$contradiction} continue
        set ordered {}
        foreach input $inputs {
            if {$input in $names} {
                lappend ordered $input
            }
        }
        if {$ordered ni $products} {
            lappend products $ordered
        }
    }
    set products [lsort -command [list network::compare $inputs] $products]
    if {[llength $products] == 1} {
        return [join [concat CLK [lindex $products 0]] " & "]
    }
    set terms {}
    foreach product $products {
        lappend terms [expr {[llength $product] == 1 ? $product : "([join $product { & }])"}]
    }
    return "CLK & ([join $terms { | }])"
}

proc network::compare {inputs first second} {
    foreach a $first b $second {
        if {$a eq ""} { return -1 }
        if {$b eq ""} { return 1 }
        set difference [expr {[lsearch -exact $inputs $a] - [lsearch -exact $inputs $b]}]
        if {$difference} {
            return $difference
        }
    }
    return 0
}

# Schematic instance names: M<input>, then M<input>_2 and so on for the
# second and later devices on one input
# Nodes of the network other than the dynamic nodes and the foot, in the
# order the devices first name them
proc network::internal {graph} {
    variable foot
    set dynamic [dict values [dict get $graph outputs]]
    set internal {}
    foreach device [dict get $graph devices] {
        foreach node [lrange $device 1 2] {
            if {$node ne $foot && $node ni $dynamic && $node ni $internal} {
                lappend internal $node
            }
        }
    }
    return $internal
}

proc network::names {graph} {
    set names {}
    set seen [dict create]
    foreach device [dict get $graph devices] {
        set input [lindex $device 0]
        dict incr seen $input
        set count [dict get $seen $input]
        lappend names [expr {$count == 1 ? "M$input" : "M${input}_$count"}]
    }
    return $names
}

# DIFFUSION ORDER
# The evaluate devices and the foot (CLK between the foot node and VGND) are
# edges of one graph, each repeated once a finger. A chain is a list of
# segments of shared diffusion, each {node gate node gate ... node} with a
# gate {input index}, index -1 for the foot. The first segment starts on
# VGND, which the output nfets share. Each extra segment is one diffusion
# break; chains with the fewest breaks are returned, at most limit of them.
# The foot may have its own finger count, and a closed chain also ends on
# VGND, for a second output stage at the far end.
proc network::chains {graph fingers {limit 64} {start ""} {feet ""} {closed 0}} {
    variable foot
    variable ground
    if {$feet eq ""} {
        set feet $fingers
    }
    set edges {}
    set first $ground
    if {$start ne ""} {
        # The evaluate devices alone, from a given node
        set first $start
        set feet 0
    }
    for {set copy 0} {$copy < max($feet, $fingers)} {incr copy} {
        if {$copy < $feet} {
            lappend edges [list CLK -1 $foot $ground]
        }
        if {$copy < $fingers} {
            set index 0
            foreach device [dict get $graph devices] {
                lassign $device input upper lower
                lappend edges [list $input $index $upper $lower]
                incr index
            }
        }
    }

    set degree [dict create]
    foreach edge $edges {
        dict incr degree [lindex $edge 2]
        dict incr degree [lindex $edge 3]
    }
    set odd 0
    dict for {node count} $degree {
        if {$count % 2} {
            incr odd
        }
    }
    set fewest [expr {max(1, $odd / 2)}]
    if {$closed && $odd > 0} {
        # Both ends on VGND leave every odd node to the inner segment ends
        set fewest [expr {$odd / 2 + 1}]
    } elseif {[dict get $degree $first] % 2 == 0 && $odd > 0} {
        # VGND must open the first segment, and a walk from an even node
        # ends on an odd one, so one more segment is needed.
        incr fewest
    }

    set state [dict create edges $edges fewest $fewest limit $limit found {} steps 0 \
        closed $closed last $ground]
    search state [lrepeat [llength $edges] 0] [list [list $first]] $first
    set found [dict get $state found]
    if {![llength $found]} {
        error "network: no diffusion order with $fewest segments"
    }
    return $found
}

proc network::search {stateVar used segments node} {
    upvar 1 $stateVar state
    if {[llength [dict get $state found]] >= [dict get $state limit]} {
        return
    }
    dict incr state steps
    if {[dict get $state steps] > 200000} {
        error "network: diffusion order search passed 200000 steps"
    }
    set edges [dict get $state edges]
    if {[llength $segments] > [dict get $state fewest]} {
        return
    }

    # Edges that are copies of one device between the same nodes are tried once
    set tried {}
    set index 0
    set moved 0
    foreach edge $edges {
        lassign $edge input device upper lower
        if {![lindex $used $index] && ($upper eq $node || $lower eq $node)} {
            set next [expr {$upper eq $node ? $lower : $upper}]
            set key [list $input $upper $lower]
            if {$key ni $tried} {
                lappend tried $key
                set moved 1
                set segment [lindex $segments end]
                lappend segment [list $input $device] $next
                search state [lreplace $used $index $index 1] \
                    [lreplace $segments end end $segment] $next
            }
        }
        incr index
    }
    if {$moved} {
        return
    }

    if {[lsearch -exact $used 0] < 0} {
        if {![dict get $state closed] || $node eq [dict get $state last]} {
            dict lappend state found $segments
        }
        return
    }

    # Stuck with edges left: open a new segment on a node with an odd count
    # of unused edges, or on any node with unused edges if none is odd.
    set left [dict create]
    foreach edge $edges flag $used {
        if {!$flag} {
            dict incr left [lindex $edge 2]
            dict incr left [lindex $edge 3]
        }
    }
    set starts {}
    dict for {start count} $left {
        if {$count % 2} {
            lappend starts $start
        }
    }
    if {![llength $starts]} {
        set starts [dict keys $left]
    }
    foreach start [lsort $starts] {
        search state $used [concat $segments [list [list $start]]] $start
    }
}
