package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen template.tcl]
source [file join $root gen cells.tcl]

# A bridge network: C joins the middles of two series pairs, so four nodes
# have an odd count of devices and one diffusion break is needed
set bridge {
    outputs {Y dynamic}
    devices {{A dynamic n1} {B n1 foot} {C n1 n2} {D n2 foot} {E dynamic n2}}
}

# READER
test network-1.1 {an empty branch is refused} -body {
    network::read ao21 {(A1 & A2) | | B1} {A1 A2 B1}
} -returnCodes error -result {function ao21: empty branch in network '(A1 & A2) | | B1'}

test network-1.2 {empty parentheses are refused} -body {
    network::read and2 {A & ()} {A B}
} -returnCodes error -result {function and2: empty branch in network 'A & ()'}

test network-1.3 {a device on an unknown input is refused} -body {
    network::read maj3 {(A & B) | (C & (A | D))} {A B C}
} -returnCodes error -result {function maj3: a device is on 'D', which is not an input}

test network-1.4 {a pin that no device uses is refused} -body {
    network::read ao21 {A1 & A2} {A1 A2 B1}
} -returnCodes error -result {function ao21: input B1 drives no device}

test network-1.5 {a node on no path from the dynamic node to the foot is refused} -body {
    network::read stub {outputs {Y dynamic} devices {{A dynamic n1} {B n1 foot} {C n1 n2}}} {A B C}
} -returnCodes error -result {function stub: node n2 is on no path from a dynamic node to foot}

test network-1.6 {a garbled expression is refused} -body {
    network::read and2 {A + B} {A B}
} -returnCodes error -result {function and2: cannot read network 'A + B' at '+ B'}

test network-1.7 {an unclosed parenthesis is refused} -body {
    network::read ao21 {(A1 & A2 | B1} {A1 A2 B1}
} -returnCodes error -result {function ao21: cannot read network '(A1 & A2 | B1', no closing parenthesis}

test network-1.8 {maj3 expands to its five devices, the left operand nearer the dynamic node} -body {
    dict get [network::read maj3 {(A & B) | (C & (A | B))} {A B C}] devices
} -result {{A dynamic n1} {B n1 foot} {C dynamic n2} {A n2 foot} {B n2 foot}}

test network-1.9 {schematic names of repeated inputs} -body {
    network::names [network::read maj3 {(A & B) | (C & (A | B))} {A B C}]
} -result {MA MB MC MA_2 MB_2}

# DERIVED FUNCTIONS
test network-2.1 {and2, ao21 and maj3 derive their written functions} -body {
    lmap function {and2 ao21 maj3} {dict get [cells::definition $function] function}
} -result {{CLK & A & B} {CLK & ((A1 & A2) | B1)} {CLK & ((A & B) | (A & C) | (B & C))}}

test network-2.2 {the derived function equals the written one on every input state} -body {
    set differ 0
    foreach function {and2 ao21 maj3} {
        set entry [dict get $cells::functions $function]
        set derived [dict get [cells::definition $function] function]
        foreach state [cells::states [concat CLK [dict get $entry inputs]]] {
            if {[cells::evaluate $derived $state] != [cells::evaluate [dict get $entry function] $state]} {
                incr differ
            }
        }
    }
    set differ
} -result 0

test network-2.3 {maj3 with one device moved derives another function} -body {
    set graph {outputs {Y dynamic} devices {{A dynamic n1} {B n1 foot} {C dynamic n2} {A n2 foot} {B dynamic n2}}}
    set moved [network::function [network::read maj3 $graph {A B C}] Y {A B C}]
    set states 0
    foreach state [cells::states {CLK A B C}] {
        if {[cells::evaluate $moved $state] != [cells::evaluate {CLK & ((A & B) | (B & C) | (A & C))} $state]} {
            incr states
        }
    }
    list $moved $states
} -result {{CLK & ((A & B) | (A & C))} 1}

test network-2.4 {a function whose network disagrees is refused} -body {
    set saved $cells::functions
    dict set cells::functions ao21 network {(A1 & B1) | A2}
    catch {cells::network ao21} message
    set cells::functions $saved
    set message
} -match glob -result {function ao21: network gives Y = CLK & ((A1 & B1) | A2), which differs from CLK & ((A1 & A2) | B1) at *}

test network-2.5 {sneak paths through the bridge count} -body {
    network::function [network::read bridge $bridge {A B C D E}] Y {A B C D E}
} -result {CLK & ((A & B) | (A & C & D) | (B & C & E) | (D & E))}

# DIFFUSION ORDER
proc segments {chains} {
    lsort -unique [lmap chain $chains {llength $chain}]
}

test network-3.1 {ao21 and maj3 have one unbroken diffusion at one finger} -body {
    lmap function {ao21 maj3} {segments [network::chains [cells::network $function] 1]}
} -result {1 1}

test network-3.2 {every chain starts on VGND and uses each device once} -body {
    set chains [network::chains [cells::network maj3] 1]
    set bad 0
    foreach chain $chains {
        set chain [lindex $chain 0]
        set gates [lsort [lmap {gate node} [lrange $chain 1 end] {lindex $gate 1}]]
        if {[lindex $chain 0] ne "VGND" || $gates ne {-1 0 1 2 3 4}} {
            incr bad
        }
    }
    list [llength $chains] $bad
} -result {6 0}

test network-3.3 {neighbouring devices in a chain share the node between them} -body {
    set graph [cells::network ao21]
    set devices [concat [list {CLK foot VGND}] [dict get $graph devices]]
    set bad 0
    foreach chain [network::chains $graph 2] {
        set segment [lindex $chain 0]
        foreach {before gate after} [lrange $segment 0 end] {
            if {$gate eq ""} break
        }
        for {set i 1} {$i < [llength $segment]} {incr i 2} {
            lassign [lindex $devices [expr {[lindex $segment $i 1] + 1}]] input upper lower
            set ends [lsort [list [lindex $segment [expr {$i - 1}]] [lindex $segment [expr {$i + 1}]]]]
            if {$ends ne [lsort [list $upper $lower]]} {
                incr bad
            }
        }
    }
    set bad
} -result 0

test network-3.4 {two fingers double every device and return to VGND} -body {
    set chain [lindex [network::chains [cells::network and2] 2] 0]
    list [llength $chain] [lindex $chain 0 0] [lindex $chain 0 end] [expr {([llength [lindex $chain 0]] - 1) / 2}]
} -result {1 VGND VGND 6}

test network-3.5 {the bridge, with no Euler path, gets exactly one break} -body {
    segments [network::chains [network::read bridge $bridge {A B C D E}] 1]
} -result 2

test network-3.6 {a chain of the evaluate devices alone starts on the foot} -body {
    set chain [lindex [network::chains [cells::network ao21] 2 64 foot] 0]
    list [llength $chain] [lindex $chain 0 0] [expr {"-1" in [lmap {gate node} [lrange [lindex $chain 0] 1 end] {lindex $gate 1}]}]
} -result {1 foot 0}

test network-3.7 {a chain from another node leaves later chains starting on VGND} -body {
    network::chains [cells::network maj3] 2 4 n2
    lindex [network::chains [cells::network and2] 1] 0 0 0
} -result VGND

# DUAL RAIL
set xor3_written {
    Y   {CLK & ((A & B_N & C_N) | (A_N & B & C_N) | (A_N & B_N & C) | (A & B & C))}
    Y_N {CLK & ((A_N & B_N & C_N) | (A & B & C_N) | (A & B_N & C) | (A_N & B & C))}
}

test network-4.1 {both xor3 outputs derive the written sums of products on every legal state} -body {
    set definition [cells::definition xor3]
    set checked 0
    set differ 0
    foreach state [cells::states {CLK A A_N B B_N C C_N}] {
        if {![cells::legal $definition $state]} continue
        incr checked
        dict for {output written} $xor3_written {
            if {[cells::evaluate [dict get $definition outputs $output] $state] != [cells::evaluate $written $state]} {
                incr differ
            }
        }
    }
    list $checked $differ [dict get $definition nodes]
} -result {54 0 {Y dynamic Y_N dynamic_n}}

test network-4.2 {paths that need both rails of a pair are dropped only with the rails given} -body {
    set graph [cells::network xor3]
    set inputs {A A_N B B_N C C_N}
    set pruned [network::function $graph Y $inputs {{A A_N} {B B_N} {C C_N}}]
    set whole [network::function $graph Y $inputs]
    list [llength [split $pruned |]] [expr {[llength [split $whole |]] > 4}]
} -result {4 1}

test network-4.3 {the xor3 tree has exactly two odd nodes, just above the bottom level} -body {
    set degree [dict create]
    foreach device [dict get [cells::network xor3] devices] {
        dict incr degree [lindex $device 1]
        dict incr degree [lindex $device 2]
    }
    lsort [dict keys [dict filter $degree script {node count} {expr {$count % 2}}]]
} -result {n_a n_an}

test network-4.4 {closed xor3 chains with two feet run VGND to VGND with one break} -body {
    set chains [network::chains [cells::network xor3] 1 256 "" 2 1]
    set bad 0
    foreach chain $chains {
        set gates [concat {*}[lmap segment $chain {lmap {gate node} [lrange $segment 1 end] {lindex $gate 1}}]]
        if {[lindex $chain 0 0] ne "VGND" || [lindex $chain end end] ne "VGND"
            || [lsort -integer $gates] ne {-1 -1 0 1 2 3 4 5 6 7 8 9}} {
            incr bad
        }
    }
    list [llength $chains] [segments $chains] $bad
} -result {40 2 0}

test network-4.5 {an open xor3 chain from VGND needs the same one break} -body {
    segments [network::chains [cells::network xor3] 1 256 "" 1]
} -result 2

test network-4.6 {a function whose second output disagrees is refused on a legal state} -body {
    set saved $cells::functions
    dict set cells::functions xor3 outputs Y_N {CLK & ((A_N & B_N & C_N) | (A & B & C_N) | (A & B_N & C))}
    catch {cells::network xor3} message
    set cells::functions $saved
    set message
} -match glob -result {function xor3: network gives Y_N = *, which differs from * at CLK=1 A=0 A_N=1 B=1 B_N=0 C=1 C_N=0}

test network-3.1 {the internal nodes leave out the dynamic nodes and the foot} -body {
    list [network::internal [cells::network maj3]] [network::internal [cells::network xor3]]
} -result {{n1 n2} {n_a n_an odd even}}

cleanupTests
