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
        if {[dict exists {MPRE 1 MKEEP 1 MPOUT 1} $instance] || [string match MPRE_* $instance]} {
            set model pfet_01v8
        } elseif {$instance eq "MNOUT"} {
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

test layout-2.1 {a keeper just past the room is refused} -body {
    cells::plan dom_and2_x2 {function and2 drive x2 keeper_ratio 0.72}
} -returnCodes error -result {dom_and2_x2: field 'w_keep' gives 0.605 um, over the 0.60 um that the template has room for}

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
