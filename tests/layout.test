package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen generate.tcl]
source [file join $root gen layout domino.tcl]

# Parameter sets at the edges of what the template has room for
set variants {
    typical      {drive x1 keeper_ratio 0.3}
    four         {drive x4 keeper_ratio 0.3}
    narrowest    {drive x1 keeper_ratio 0.3 w_eval 0.42 w_nout 0.42 w_pre 0.42}
    widest       {drive x4 keeper_ratio 0.3 w_eval 0.84 w_nout 0.65 w_pre 0.55}
    longest      {drive x1 keeper_ratio 0.019}
    shortest     {drive x1 keeper_ratio 0.5}
    nearly_short {drive x1 keeper_ratio 0.45}
    wide_keeper  {drive x2 keeper_ratio 0.71 w_pre 0.55}
    four_long    {drive x4 keeper_ratio 0.01}
    four_narrow  {drive x4 keeper_ratio 0.3 w_eval 0.42 w_nout 0.42 w_pre 0.42}
    ao21_one     {function ao21 drive x1 keeper_ratio 0.3}
    maj3_long    {function maj3 drive x1 keeper_ratio 0.3 l_eval 0.18}
    maj3_four    {function maj3 drive x4 keeper_ratio 0.3}
    xor3_one     {function xor3 drive x1 keeper_ratio 0.35 l_eval 0.18}
    xor3_four    {function xor3 drive x4 keeper_ratio 0.2}
    keeper_room  {drive x1 keeper_ratio 0.95}
    ao21_wide    {function ao21 drive x4 keeper_ratio 0.57 l_eval 0.18}
    xor3_wide    {function xor3 drive x2 keeper_ratio 1.1 l_eval 0.18}
}

proc plan_of {params} {
    set params [dict merge {function and2} $params]
    set name [cells::template {} $params]_[dict get $params drive]
    return [cells::plan $name $params]
}

# One Magic session paints every variant and runs its full DRC
proc drc_counts {variants} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        layout-[pid]-[clock microseconds]]
    file mkdir $folder
    set script [file join $folder drc.tcl]
    set out [open $script w]
    puts $out "source [list [file join $::root gen layout magic.tcl]]"
    puts $out "drc style drc(full)"
    dict for {name params} $variants {
        set plan [plan_of $params]
        puts $out "magic_paint $name [list [layout::domino $plan]]"
        puts $out "select top cell; drc check; drc catchup"
        puts $out "puts \"DRC $name \[drc list count total\]\""
        puts $out "extract all; ext2spice lvs; ext2spice"
    }
    puts $out "quit -noprompt"
    close $out
    set log [file join $folder drc.log]
    cd $folder
    generate::run_magic $script $log
    cd $::root
    set in [open $log]
    set text [read $in]
    close $in
    set counts {}
    foreach {whole name count} [regexp -all -inline -line {^DRC (\S+) (\d+)$} $text] {
        dict set counts $name $count
    }
    return [list $counts $folder]
}

# Extracted devices as sorted "model W L" entries
proc extracted {folder name} {
    set in [open [file join $folder $name.spice]]
    set text [read $in]
    close $in
    set devices {}
    foreach {whole model w l} [regexp -all -inline -line \
            {^X\S+ .* sky130_fd_pr__(\S+) .*\mw=(\S+) l=(\S+)} $text] {
        lappend devices [format "%s %.3f %.3f" $model $w $l]
    }
    return [lsort $devices]
}

# The devices that the plan asks for, one entry per finger
proc expected {params} {
    set plan [plan_of $params]
    set devices {}
    dict for {instance size} [cells::devices $plan] {
        if {[dict exists $size omit]} continue
        set model nfet_01v8_lvt
        if {[regexp {^(MPRE|MKEEP|MPOUT)(_|$)} $instance]} {
            set model pfet_01v8
        } elseif {[regexp {^MNOUT(_|$)} $instance]} {
            set model nfet_01v8
        }
        for {set i 0} {$i < [dict get $size m]} {incr i} {
            lappend devices [format "%s %.3f %.3f" $model [dict get $size W] [dict get $size L]]
        }
    }
    return [lsort $devices]
}

lassign [drc_counts $variants] counts folder

dict for {name params} $variants {
    test layout-1.$name "Magic full DRC on the $name variant" -body {
        dict get $counts $name
    } -result 0

    test layout-3.$name "extracted devices of the $name variant match its plan" -body {
        expr {[extracted $folder $name] eq [expected $params] ? "match" : [list [extracted $folder $name] [expected $params]]}
    } -result match
}

test layout-4.1 {the second output stage is the first one's mirror image} -body {
    set geometry [layout::domino [plan_of {function xor3 drive x2 keeper_ratio 0.35}]]
    set width [dict get $geometry width]
    foreach label [dict get $geometry labels] {
        lassign $label text layer x1 y1 x2 y2
        dict set places $text [list $x1 $y1 $x2 $y2]
    }
    lassign [dict get $places Y] a1 b1 a2 b2
    lassign [dict get $places Y_N] c1 d1 c2 d2
    lassign [dict get $places dynamic] e1 f1 e2 f2
    lassign [dict get $places dynamic_n] g1 h1 g2 h2
    list [format %.3f [expr {$a1 + $c2 - $width}]] [expr {$b1 == $d1}] \
        [format %.3f [expr {$e1 + $g2 - $width}]] [expr {$f1 == $h1}]
} -result {0.000 1 0.000 1}

# Two xor3 orders, the first crossing four node nets at its densest place
# and the second six
set calm {{VGND {CLK -1} foot {A 0} n_a {B 3} even {C 7} dynamic {C_N 6} odd {B_N 4} n_a} {n_an {B 2} odd {C 8} dynamic_n {C_N 9} even {B_N 5} n_an {A_N 1} foot {CLK -1} VGND}}
set crowded {{VGND {CLK -1} foot {A 0} n_a {B 3} even {B_N 5} n_an {B 2} odd {C_N 6} dynamic {C 7} even {C_N 9} dynamic_n {C 8} odd {B_N 4} n_a} {n_an {A_N 1} foot {CLK -1} VGND}}
set sides {dynamic left dynamic_n right}

test layout-4.2 {crossing counts of two orders} -body {
    list [layout::crowding $calm $sides] [layout::crowding $crowded $sides]
} -result {{4 9} {6 9}}

test layout-4.3 {the calmer order is tried first, whichever order they come in} -body {
    list [expr {[lindex [lsort -command [list layout::by_crowding $sides] [list $calm $crowded]] 0] eq $calm}] \
        [expr {[lindex [lsort -command [list layout::by_crowding $sides] [list $crowded $calm]] 0] eq $calm}]
} -result {1 1}

test layout-2.1 {a keeper just past the room is refused} -body {
    cells::plan dom_and2_x2 {function and2 drive x2 keeper_ratio 0.96}
} -returnCodes error -result {dom_and2_x2: field 'w_keep' gives 0.805 um, over the 0.80 um that the template has room for}

# Precharge pfets in an extracted variant, as the nodes that a pfet_01v8
# gated by CLK joins to VPWR
proc precharged_nodes {folder name} {
    set in [open [file join $folder $name.spice]]
    set text [read $in]
    close $in
    set nodes {}
    foreach {whole drain gate source} [regexp -all -inline -line \
            {^X\S+ (\S+) (\S+) (\S+) \S+ sky130_fd_pr__pfet_01v8 } $text] {
        if {$gate ne "CLK"} continue
        if {$drain eq "VPWR"} {
            lappend nodes $source
        } elseif {$source eq "VPWR"} {
            lappend nodes $drain
        }
    }
    return [lsort $nodes]
}

test layout-5.1 {the two-output cell precharges odd and even from pfets above its chain} -body {
    precharged_nodes $folder xor3_one
} -result {dynamic dynamic_n even odd}

test layout-5.2 {the two-finger cell precharges n2 from a pfet past its chain} -body {
    precharged_nodes $folder maj3_four
} -result {dynamic n2}

test layout-5.3 {the one-finger cell keeps its n2 pfet at the end of the chain} -body {
    precharged_nodes $folder maj3_long
} -result {dynamic n2}

test layout-5.4 {a keeper at the room's edge cuts the tap above its pad and the output columns} -body {
    set geometry [layout::domino [plan_of {drive x1 keeper_ratio 0.95}]]
    set taps [lmap shape [dict get $geometry shapes] {
        expr {[lindex $shape 0] eq "nsd" ? [lrange $shape 1 2] : [continue]}
    }]
    expr {[llength $taps] > 1}
} -result 1

test layout-2.2 {a precharge pfet just past the room is refused} -body {
    cells::plan dom_and2_x1 {function and2 drive x1 keeper_ratio 0.3 w_pre 0.555}
} -returnCodes error -result {dom_and2_x1: field 'w_pre' gives 0.555 um, over the 0.55 um that the template has room for}

test layout-2.4 {an evaluate length just past the room is refused} -body {
    cells::plan dom_maj3_x1 {function maj3 drive x1 keeper_ratio 0.3 l_eval 0.185}
} -returnCodes error -result {dom_maj3_x1: field 'l_eval' gives 0.185 um, over the 0.18 um that the template has room for}

test layout-2.5 {an evaluate length under the least length is refused} -body {
    cells::plan dom_maj3_x1 {function maj3 drive x1 keeper_ratio 0.3 l_eval 0.145}
} -returnCodes error -result {dom_maj3_x1: field 'l_eval' is under the least length 0.15 um}

test layout-2.3 {an output nfet just past the room is refused} -body {
    cells::plan dom_and2_x1 {function and2 drive x1 keeper_ratio 0.3 w_nout 0.655}
} -returnCodes error -result {dom_and2_x1: field 'w_nout' gives 0.655 um, over the 0.65 um that the template has room for}

cleanupTests
