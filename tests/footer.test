package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen generate.tcl]
source [file join $root gen layout domino.tcl]
source [file join $root gen layout footer.tcl]
source [file join $root tile tile.tcl]

proc scratch {} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        footer-[pid]-[clock microseconds]]
    file mkdir $folder
    return $folder
}

set good {kind trimode w_switch 20 wait_multiple 6 w_c1 10 l_c1 2 w_bypass 10 bits 4}
set good_ulp {kind ulp w_switch 20 w_diode 20 wait_multiple 6 w_c1 10 l_c1 2 w_bypass 10 bits 4}

proc plan_with {name changes} {
    set base [expr {[string match sw_ulp_* $name] ? $::good_ulp : $::good}]
    return [footers::plan $name [dict merge $base $changes]]
}

# PARAMETER SETS
test footer-1.1 {a good parameter set gives two fingers of 10 um for N1} -body {
    dict get [footers::plan sw_trimode_m6 $good] devices N1
} -result {W 10.0 L 0.5 m 2}

test footer-1.2 {missing switch width} -body {
    footers::plan sw_trimode_m6 [dict remove $good w_switch]
} -returnCodes error -result {sw_trimode_m6: missing field 'w_switch'}

test footer-1.3 {a switch width of zero} -body {
    plan_with sw_trimode_m6 {w_switch 0}
} -returnCodes error -result {sw_trimode_m6: field 'w_switch' is not a positive width: '0'}

test footer-1.4 {a negative bypass width} -body {
    plan_with sw_trimode_m6 {w_bypass -2}
} -returnCodes error -result {sw_trimode_m6: field 'w_bypass' is not a positive width: '-2'}

test footer-1.5 {a C1 length that is not a number} -body {
    plan_with sw_trimode_m6 {l_c1 long}
} -returnCodes error -result {sw_trimode_m6: field 'l_c1' is not a positive width: 'long'}

test footer-1.6 {a wait multiple off the paper's list} -body {
    plan_with sw_trimode_m5 {wait_multiple 5}
} -returnCodes error -result {sw_trimode_m5: field 'wait_multiple' takes 1, 3, 6, 9, 13, 15, not '5'}

test footer-1.7 {no bits} -body {
    plan_with sw_trimode_m6 {bits 0}
} -returnCodes error -result {sw_trimode_m6: field 'bits' is not a whole number of at least 1: '0'}

test footer-1.8 {a fraction of a bit} -body {
    plan_with sw_trimode_m6 {bits 1.5}
} -returnCodes error -result {sw_trimode_m6: field 'bits' is not a whole number of at least 1: '1.5'}

test footer-1.9 {a name that does not carry the wait multiple} -body {
    plan_with sw_trimode_m6 {wait_multiple 9}
} -returnCodes error -result {sw_trimode_m6: name does not match kind and wait multiple (expected sw_trimode_m9)}

test footer-1.10 {an unknown field} -body {
    footers::plan sw_trimode_m6 [concat $good {w_wait 3}]
} -returnCodes error -result {sw_trimode_m6: unknown field 'w_wait'}

test footer-1.11 {an unknown kind} -body {
    plan_with sw_trimode_m6 {kind triode}
} -returnCodes error -result {sw_trimode_m6: unknown kind 'triode' (field 'kind' takes trimode, ulp)}

test footer-1.12 {a width under the least width} -body {
    plan_with sw_trimode_m6 {w_bypass 0.4}
} -returnCodes error -result {sw_trimode_m6: N3 is 0.4 um wide, under the least width 0.42 um}

test footer-1.13 {a ULP line without the diode width} -body {
    footers::plan sw_ulp_m6 [dict remove $good_ulp w_diode]
} -returnCodes error -result {sw_ulp_m6: missing field 'w_diode'}

test footer-1.14 {a garbled diode width} -body {
    plan_with sw_ulp_m6 {w_diode 2u0}
} -returnCodes error -result {sw_ulp_m6: field 'w_diode' is not a positive width: '2u0'}

test footer-1.15 {a diode width of zero} -body {
    plan_with sw_ulp_m6 {w_diode 0}
} -returnCodes error -result {sw_ulp_m6: field 'w_diode' is not a positive width: '0'}

test footer-1.16 {a diode just under the least width} -body {
    plan_with sw_ulp_m6 {w_diode 0.41}
} -returnCodes error -result {sw_ulp_m6: P2 is 0.41 um wide, under the least width 0.42 um}

test footer-1.17 {a diode at the least width} -body {
    dict get [plan_with sw_ulp_m6 {w_diode 0.42}] devices N2
} -result {W 0.42 L 0.15 m 1}

test footer-1.18 {a trimode line does not take the diode width} -body {
    plan_with sw_trimode_m6 {w_diode 20}
} -returnCodes error -result {sw_trimode_m6: unknown field 'w_diode'}

test footer-1.19 {a ULP name on a trimode line} -body {
    plan_with sw_ulp_m6 {kind trimode w_diode 20}
} -returnCodes error -result {sw_ulp_m6: unknown field 'w_diode'}

test footer-1.20 {the ULP diode's pfet takes the least lvt pfet length} -body {
    dict get [plan_with sw_ulp_m6 {}] devices P2
} -result {W 10.0 L 0.35 m 2}

test footer-1.21 {each ULP wait pfet is the multiple times 0.5 um} -body {
    lmap multiple {1 15} {
        set plan [plan_with sw_ulp_m$multiple [list wait_multiple $multiple]]
        lmap device {P1 P3} {
            set sizes [dict get $plan devices $device]
            expr {[dict get $sizes W] * [dict get $sizes m]}
        }
    }
} -result {{0.5 0.5} {7.5 7.5}}

test footer-1.22 {ULP ports in the template's order} -body {
    dict get [plan_with sw_ulp_m6 {}] ports
} -result {VGND_V VGND VPWR VBP SLEEP_N WAIT1_N WAIT2_N BYPASS}

# A finger is as tall as the column leaves between its gate zones
test footer-2.1 {a width that just fills the room is one finger} -body {
    set room [expr {4 * $template::pitch - 2 * $footers::zone}]
    dict get [plan_with sw_trimode_m6 [list w_bypass $room]] devices N3 m
} -result 1

test footer-2.2 {a width just past the room is two fingers} -body {
    set room [expr {4 * $template::pitch - 2 * $footers::zone}]
    dict get [plan_with sw_trimode_m6 [list w_bypass [expr {$room + 0.01}]]] devices N3 m
} -result 2

test footer-2.3 {one bit row takes more fingers} -body {
    dict get [plan_with sw_trimode_m6 {bits 1}] devices N1
} -result {W 1.665 L 0.5 m 12}

test footer-2.4 {P1 is the wait multiple times 1.0 um} -body {
    lmap multiple {1 15} {
        set sizes [dict get [plan_with sw_trimode_m$multiple [list wait_multiple $multiple]] devices P1]
        expr {[dict get $sizes W] * [dict get $sizes m]}
    }
} -result {1.0 15.0}

test footer-2.5 {the generator makes every multiple of the list from one line} -body {
    dict keys [footers::variants sw_trimode_m6 $good]
} -result {sw_trimode_m1 sw_trimode_m3 sw_trimode_m6 sw_trimode_m9 sw_trimode_m13 sw_trimode_m15}

test footer-2.6 {a refused footer line writes no view} -body {
    set folder [scratch]
    set library [file join $folder library.tcl]
    set out [open $library w]
    puts $out "footer sw_trimode_m6 kind trimode w_switch 20 wait_multiple 6 w_c1 10 l_c1 2 w_bypass 10 bits 0"
    close $out
    list [catch {generate::main [list -library $library -build [file join $folder build]]} message] \
        $message [file exists [file join $folder build]]
} -result {1 {sw_trimode_m6: field 'bits' is not a whole number of at least 1: '0'} 0}

# RAILS
# The column must meet four bit rows, N and FS in turn, with no routing: its
# VGND_V rails where the rows put VGND, its VGND straps on their VNB straps.
proc rects {geometry layer net} {
    set found {}
    foreach shape [dict get $geometry shapes] {
        lassign $shape shape_layer x1 y1 x2 y2 shape_net
        if {$shape_layer eq $layer && $shape_net eq $net} {
            lappend found [list $x1 $y1 $x2 $y2]
        }
    }
    return $found
}

proc edge_heights {rects width} {
    set heights {}
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        if {$x1 <= 1e-9 && abs($x2 - $width) <= 1e-9} {
            lappend heights [format %.3f [expr {($y1 + $y2) / 2.0}]]
        }
    }
    return [lsort -real -unique $heights]
}

proc row_heights {leaf layer net} {
    set heights {}
    foreach orientation {N FS N FS} row {0 1 2 3} {
        foreach rect [rects $leaf $layer $net] {
            lassign [tile::place [list $layer {*}$rect] $orientation 0 [expr {$row * $template::pitch}]] - x1 y1 x2 y2
            lappend heights [format %.3f [expr {($y1 + $y2) / 2.0}]]
        }
    }
    return [lsort -real -unique $heights]
}

set column [footer::column [footers::plan sw_trimode_m6 $good]]
cells::load [file join $root library.tcl]
set sheet_name [lindex [dict keys $cells::footers] 0]
set sheet_params [dict get $cells::footers $sheet_name]
set ulp_name [lindex [dict keys $cells::footers] 1]
set ulp_params [dict get $cells::footers $ulp_name]
set leaf [layout::domino [cells::plan dom_maj3_x1 [dict get $cells::library dom_maj3_x1]]]

set columns [list sw_trimode_m6 $column sw_ulp_m6 [footer::column [plan_with sw_ulp_m6 {}]]]

dict for {name geometry} $columns {
    set width [dict get $geometry width]

    test footer-3.1.$name {VGND_V rails at the heights of the bit rows' VGND rails} -body {
        expr {[edge_heights [rects $geometry met1 VGND_V] $width] eq [row_heights $leaf met1 VGND]
            ? "equal" : [list [edge_heights [rects $geometry met1 VGND_V] $width] [row_heights $leaf met1 VGND]]}
    } -result equal

    test footer-3.2.$name {VGND straps at the heights of the bit rows' VNB straps} -body {
        expr {[edge_heights [rects $geometry met2 VGND] $width] eq [row_heights $leaf met2 VNB]
            ? "equal" : [list [edge_heights [rects $geometry met2 VGND] $width] [row_heights $leaf met2 VNB]]}
    } -result equal

    test footer-3.3.$name {VPWR rails at the heights of the bit rows' VPWR rails} -body {
        expr {[edge_heights [rects $geometry met1 VPWR] $width] eq [row_heights $leaf met1 VPWR]
            ? "equal" : [list [edge_heights [rects $geometry met1 VPWR] $width] [row_heights $leaf met1 VPWR]]}
    } -result equal

    test footer-3.4.$name {the column is four bit pitches tall and whole columns wide} -body {
        list [dict get $geometry height] [expr {[template::columns $width] > 0}]
    } -result {16.32 1}
}

# The VMID well sits at another potential than the VBP well
proc wells {geometry} {
    set found {}
    foreach shape [dict get $geometry shapes] {
        lassign $shape layer x1 y1 x2 y2
        if {$layer eq "nwell"} {
            lappend found [list $x1 $x2]
        }
    }
    return [lsort -real -index 0 $found]
}

test footer-3.5 {the ULP column's two wells keep the n-well spacing} -body {
    lassign [wells [dict get $columns sw_ulp_m6]] vbp vmid
    expr {[lindex $vmid 0] - [lindex $vbp 1] >= 1.27 - 1e-9}
} -result 1

# DRC AND DEVICES
# One Magic session paints each variant, runs its full DRC and extracts it
set variants {
    sw_trimode_m1  {wait_multiple 1}
    sw_trimode_m15 {wait_multiple 15}
    sw_ulp_m1      {wait_multiple 1}
    sw_ulp_m15     {wait_multiple 15 w_switch 50 w_diode 50 w_bypass 30}
}

proc drc_and_extract {variants} {
    set folder [scratch]
    set script [file join $folder drc.tcl]
    set out [open $script w]
    puts $out "source [list [file join $::root gen layout magic.tcl]]"
    puts $out "drc style drc(full)"
    dict for {name changes} $variants {
        set plan [plan_with $name $changes]
        puts $out "magic_paint $name [list [footer::column $plan]]"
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

proc expected {plan} {
    set models {N1 nfet_01v8 N2 nfet_01v8_lvt C1 nfet_01v8 P1 pfet_01v8_hvt N3 nfet_01v8
        P2 pfet_01v8_lvt P3 pfet_01v8_hvt}
    set devices {}
    dict for {device sizes} [footers::devices $plan] {
        for {set i 0} {$i < [dict get $sizes m]} {incr i} {
            lappend devices [format "%s %.3f %.3f" [dict get $models $device] [dict get $sizes W] [dict get $sizes L]]
        }
    }
    return [lsort $devices]
}

lassign [drc_and_extract $variants] counts folder

dict for {name changes} $variants {
    test footer-4.$name "Magic full DRC on $name" -body {
        dict get $counts $name
    } -result 0

    test footer-5.$name "extracted devices of $name match its plan" -body {
        set plan [plan_with $name $changes]
        expr {[extracted $folder $name] eq [expected $plan] ? "match" : [list [extracted $folder $name] [expected $plan]]}
    } -result match
}

test footer-6.1 {the committed LEF is four bit pitches tall} -body {
    lindex [generate::check_size [file join $root lef $sheet_name.lef] 4] 1
} -result 16.320

test footer-6.2 {a column LEF one pitch short is refused} -body {
    generate::check_size [file join $root lef $sheet_name.lef] 5
} -returnCodes error -match glob -result {*height 16.320 um is not 5 bit pitches of 4.08 um}

# ABUTMENT
# The built column beside four built dom_maj3_x1 rows, N and FS in turn,
# flattened: Magic's full DRC, and one node for the rows' VGND and N1's
# drain, and one for every body and the column's VGND
proc abut {leaf {column ""}} {
    if {$column eq ""} {
        set column $::sheet_name
    }
    set folder [scratch]
    set gds [file join $folder abut.gds]
    exec klayout -zz -r [file join $::root tests abut_column.py] \
        -rd column=[file join $::root build gds $column.gds] \
        -rd leaf=[file join $::root build gds $leaf.gds] \
        -rd bits=4 -rd bit_pitch=$template::pitch -rd out=$gds 2>@1
    set script [file join $folder drc.tcl]
    set out [open $script w]
    puts $out "gds read [list $gds]"
    puts $out "load abut"
    puts $out "select top cell"
    puts $out "flatten abut_flat"
    puts $out "load abut_flat"
    puts $out "drc style drc(full)"
    puts $out "select top cell; drc check; drc catchup"
    puts $out "puts \"DRC abut \[drc list count total\]\""
    puts $out "extract all; ext2spice lvs; ext2spice"
    puts $out "quit -noprompt"
    close $out
    cd $folder
    generate::run_magic $script [file join $folder drc.log]
    cd $::root
    set in [open [file join $folder drc.log]]
    set log [read $in]
    close $in
    if {![regexp -line {^DRC abut (\d+)$} $log -> count]} {
        error "no DRC count in [file join $folder drc.log]"
    }
    set in [open [file join $folder abut_flat.spice]]
    set netlist [read $in]
    close $in
    return [list $count $netlist]
}

lassign [abut dom_maj3_x1] abut_count abut_netlist

test footer-8.1 {the column beside four rows is clean in Magic's full DRC} -body {
    set abut_count
} -result 0


proc return_nodes {abut_netlist} {
    set rows {}
    set drains {}
    set bodies {}
    foreach {whole source body} [regexp -all -inline -line \
            {^X\S+ (\S+) \S+ \S+ (\S+) sky130_fd_pr__nfet_01v8 .*w=0.42 l=0.15$} $abut_netlist] {
        lappend rows $source
        lappend bodies $body
    }
    foreach {whole first second body} [regexp -all -inline -line \
            {^X\S+ (\S+) \S+ (\S+) (\S+) sky130_fd_pr__nfet_01v8 .*l=0.5$} $abut_netlist] {
        lappend drains [expr {[string match -nocase *vmid $first] ? $second : $first}]
        lappend bodies $body
    }
    list [llength $rows] [expr {[llength $drains] > 0}] [llength [lsort -unique [concat $rows $drains]]] \
        [llength [lsort -unique $bodies]]
}

test footer-8.2 {the rows' output nfets return on the node of N1's drain, all bodies on one node} -body {
    return_nodes $abut_netlist
} -result {4 1 1 1}

set ulp_name [lindex [lsearch -all -inline [dict keys $cells::footers] sw_ulp_*] 0]
lassign [abut dom_maj3_x1 $ulp_name] ulp_abut_count ulp_abut_netlist

test footer-8.3 {the ULP column beside four rows is clean in Magic's full DRC} -body {
    set ulp_abut_count
} -result 0

test footer-8.4 {beside the ULP column too, the output nfets return on N1's drain node} -body {
    return_nodes $ulp_abut_netlist
} -result {4 1 1 1}


# DATASHEET
# tests/cases/footer_sheet_run holds a run log and a post script's output
# written for these tests, each corner with its own figures. They are copied
# under the names that signoff gives them.
source [file join $root gen datasheet.tcl]

proc copy_run {} {
    set folder [file join [scratch] run]
    foreach corner $datasheet::footer_corners {
        file mkdir [file join $folder $corner]
        foreach name {run post} {
            file copy [file join $::root tests cases footer_sheet_run $corner $name.out] \
                [file join $folder $corner $name.log]
        }
    }
    return $folder
}

# A row of one corner's table, its limit and its switches' values
proc sheet_row {page corner words} {
    set inside 0
    foreach line [split $page \n] {
        if {[string match "### *" $line]} {
            set inside [expr {$line eq "### $corner"}]
        }
        if {$inside && [string match "| $words |*" $line]} {
            return [lrange [lmap cell [split $line |] {string trim $cell}] 2 end-1]
        }
    }
    error "no row '$words' at $corner"
}

# Replaces the nth line of a file that matches a pattern
proc edit {path pattern replacement {nth 0}} {
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    set found [lsearch -all -regexp $lines $pattern]
    if {[llength $found] <= $nth} {
        error "$path has no line $nth matching $pattern"
    }
    set index [lindex $found $nth]
    set out [open $path w]
    puts -nonewline $out [join [lreplace $lines $index $index {*}$replacement] \n]
    close $out
}

test footer-7.1 {each corner's figures land in its own table, each switch in its own column} -body {
    set page [datasheet::footer_page $sheet_name $sheet_params [file join $root build] [copy_run]]
    lmap corner $datasheet::footer_corners {
        list [sheet_row $page $corner {bounce, the largest step (mV)}] [sheet_row $page $corner {sleep current ratio (%)}] \
            [sheet_row $page $corner {VGND_V on the diode before BYPASS rises (V)}]
    }
} -result {{{{at most 50} 31.50 41.50} {{at most 10} 1.500 1.250} {{} 0.3100 0.4100}} {{{at most 50} 32.50 42.50} {{at most 10} 2.500 2.250} {{} 0.3200 0.4200}} {{{at most 50} 33.50 43.50} {{at most 10} 3.500 3.250} {{} 0.3300 0.4300}}}

test footer-7.2 {a step that a switch does not take leaves its cell empty} -body {
    set page [datasheet::footer_page $sheet_name $sheet_params [file join $root build] [copy_run]]
    list [sheet_row $page ss_100C_1v60 {bounce, WAIT_N step (mV)}] [sheet_row $page ss_100C_1v60 {bounce, WAIT1_N step (mV)}] \
        [sheet_row $page ss_100C_1v60 {bounce, WAIT2_N step (mV)}] [sheet_row $page ss_100C_1v60 {bounce, SLEEP_N step (mV)}]
} -result {{{} 5.500 {}} {{} {} 42.50} {{} {} 4.500} {{} 32.50 16.50}}

test footer-7.3 {both footers' pages hold the same bench tables} -body {
    set run [copy_run]
    set trimode [datasheet::footer_page $sheet_name $sheet_params [file join $root build] $run]
    set ulp [datasheet::footer_page $ulp_name $ulp_params [file join $root build] $run]
    expr {[string range $trimode [string first "## Switch bench" $trimode] end]
        eq [string range $ulp [string first "## Switch bench" $ulp] end]}
} -result 1

test footer-7.4 {a missing figure of the second switch fails} -body {
    set folder [copy_run]
    edit [file join $folder ss_100C_1v60 run.log] {^ulp_wake_time_ns = } {}
    datasheet::footer_page $sheet_name $sheet_params [file join $root build] $folder
} -returnCodes error -match glob -result {*ss_100C_1v60/run.log: figure ulp_wake_time_ns of ulp missing}

test footer-7.5 {a missing judged figure of the second switch fails} -body {
    set folder [copy_run]
    edit [file join $folder sf_125C_1v95 run.log] {^active_vgnd_v = } {} 1
    datasheet::footer_page $ulp_name $ulp_params [file join $root build] $folder
} -returnCodes error -match glob -result {*sf_125C_1v95/run.log: figure active_vgnd_v of ulp missing}

test footer-7.6 {a garbled figure fails} -body {
    set folder [copy_run]
    edit [file join $folder tt_025C_1v80 run.log] {^trimode_diode_vgnd_v = } {{trimode_diode_vgnd_v = 0.3.1}}
    datasheet::footer_page $sheet_name $sheet_params [file join $root build] $folder
} -returnCodes error -match glob -result {*tt_025C_1v80/run.log: garbled figure line "trimode_diode_vgnd_v = 0.3.1"}

test footer-7.7 {a missing corner fails} -body {
    set folder [copy_run]
    file delete -force [file join $folder sf_125C_1v95]
    datasheet::footer_page $sheet_name $sheet_params [file join $root build] $folder
} -returnCodes error -match glob -result {no bench output *sf_125C_1v95/run.log}

test footer-7.8 {a post script output with no bounce of the second switch fails} -body {
    set folder [copy_run]
    edit [file join $folder tt_025C_1v80 post.log] {^bounce_mv = } {} 1
    datasheet::footer_page $sheet_name $sheet_params [file join $root build] $folder
} -returnCodes error -match glob -result {*tt_025C_1v80/post.log: figure bounce_mv of ulp missing}

test footer-7.9 {the limits are the locked specification's} -body {
    datasheet::switch_limits
} -result {bounce_mv 50 active_vgnd_v 0.3 leak_ratio_pct 10}

test footer-7.10 {the driver requirements are the deck's parameters} -body {
    set deck [file join $root benches switch.sp]
    set page [datasheet::footer_page $ulp_name $ulp_params [file join $root build] [copy_run]]
    set rows {}
    foreach line [split $page \n] {
        if {[regexp {^\| (SLEEP_N, WAIT1_N and WAIT2_N edges|WAIT1_N falling to WAIT2_N falling|SLEEP_N rising to BYPASS rising)[^|]* \| (.*) \|$} $line -> name value]} {
            lappend rows $value
        }
    }
    list $rows [datasheet::deck_ns [datasheet::deck_parameter $deck control_edge]] \
        [datasheet::deck_ns [datasheet::deck_parameter $deck wait_delay]] \
        [datasheet::deck_ns [datasheet::deck_parameter $deck bypass_delay]]
} -match glob -result {{{no faster than * ns} {* ns} {* ns}} * * *}

test footer-7.11 {the ULP page lists its own devices and wait pins} -body {
    set page [datasheet::footer_page $ulp_name $ulp_params [file join $root build] [copy_run]]
    list [regexp -all -line {^\| (N1|P2|N2|C1|P1|P3|N3) \|} $page] [regexp -line {^\| mode \| SLEEP_N \| WAIT1_N \| WAIT2_N \| BYPASS \| VGND_V \|$} $page] \
        [regexp -line {^\| WAIT2_N \| input \|} $page] [regexp -line {^\| WAIT_N \|} $page]
} -result {7 1 1 0}

cleanupTests
