#!/usr/bin/env tclsh

set here [file dirname [file normalize [info script]]]
source [file join $here sw_ulp_sweep.tcl]

# Where each switch's sleep current goes. The gated cells are the bench's,
# with inputs and CLK as in its operating point, but their VNB, the switch's
# VGND and the wait pfets' well VBP each sit on a zero-volt source of their
# own, so that the current into the substrate under the cells, the current
# out of the switch and the well current are read apart. Each switch is the
# library cell that the bench names: extracted, or as a stand-in from its
# library line, or as that stand-in without its bypass N3, which is the
# paper's circuit.
proc sweep::split_deck {folder corner gmin form} {
    variable ::root
    set bench [slurp [file join $root benches switch.sp]]
    if {![regexp {\n(\.subckt leaf_cells .*?\n\.ends)\n} $bench -> cells]} {
        error "the bench has no leaf_cells subcircuit"
    }
    set switches [dict create]
    foreach {line kind cell} [regexp -all -inline -line {^Xswitch_([a-z]+)\s.*\s(\S+)\s*$} $bench] {
        dict set switches $kind $cell
    }
    set found [corner $corner]

    set text "* sleep current of each switch, split at the cells' VNB, the switch's VGND and VBP\n"
    append text ".lib [char::models] [dict get $found process]\n"
    append text ".temp [dict get $found temp]\n.param vdd=[dict get $found vdd]\n.param cload = 5f\n"
    append text ".option gmin=$gmin\n"
    foreach cell [concat dom_maj3_x1 dom_xor3_dr_x1] {
        append text ".include [file join $root build extracted $cell.spice]\n"
    }
    cells::load [file join $root library.tcl]
    dict for {kind cell} $switches {
        switch -- $form {
            extracted { set path [extracted $cell] }
            stand_in  { set path [plan_stand_in $cell [dict get $cells::footers $cell] $folder] }
            no_bypass { set path [plan_stand_in $cell [dict get $cells::footers $cell] $folder N3] }
            default   { error "unknown form $form (extracted, stand_in or no_bypass)" }
        }
        append text ".include $path\n"
    }
    append text "$cells\n\nVhigh high 0 {vdd}\n"
    set report {}
    dict for {kind cell} $switches {
        set waits [expr {$kind eq "ulp" ? "vpwr_$kind vpwr_$kind" : "vpwr_$kind"}]
        append text "Vpwr_$kind vpwr_$kind 0 {vdd}\n"
        append text "Vwell_$kind well_$kind 0 {vdd}\n"
        append text "Vswitch_$kind switch_ground_$kind 0 0\n"
        append text "Vsubstrate_$kind substrate_$kind 0 0\n"
        append text "Xswitch_$kind vgnd_v_$kind switch_ground_$kind vpwr_$kind well_$kind 0 $waits 0 $cell\n"
        append text "Xgated_$kind vpwr_$kind vgnd_v_$kind substrate_$kind 0 high leaf_cells\n"
        append text "Vref_$kind ref_$kind 0 {vdd}\n"
        append text "Xungated_$kind ref_$kind 0 0 0 high leaf_cells\n"
        lappend report \
            "echo \"switch $kind\"" \
            "let cells_pa = -1e12 * i(vpwr_$kind)" \
            "let well_pa = -1e12 * i(vwell_$kind)" \
            "let switch_pa = 1e12 * i(vswitch_$kind)" \
            "let substrate_pa = 1e12 * i(vsubstrate_$kind)" \
            "let reference_pa = -1e12 * i(vref_$kind)" \
            "let leak_ratio_pct = 100 * (cells_pa + well_pa) / reference_pa" \
            "let vgnd_v = v(vgnd_v_$kind)" \
            "let vmid = v(xswitch_$kind.vmid)" \
            "echo {$kind}_cells_pa = \$&cells_pa" \
            "echo {$kind}_well_pa = \$&well_pa" \
            "echo {$kind}_switch_pa = \$&switch_pa" \
            "echo {$kind}_substrate_pa = \$&substrate_pa" \
            "echo {$kind}_reference_pa = \$&reference_pa" \
            "echo {$kind}_leak_ratio_pct = \$&leak_ratio_pct" \
            "echo {$kind}_sleep_vgnd_v \"=\" \$&vgnd_v" \
            "echo {$kind}_sleep_vmid_v \"=\" \$&vmid"
    }
    append text "\n.control\nset noaskquit\nset num_threads=1\nop\n[join $report \n]\n.endc\n.end\n"
    spill [file join $folder deck.sp] $text
}

proc sweep::split_main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: FOLDER CORNER GMIN extracted|stand_in|no_bypass"
    }
    lassign $arguments folder corner gmin form
    file mkdir $folder
    set folder [file normalize $folder]
    split_deck $folder $corner $gmin $form
    if {[catch {exec sh -c "cd $folder && OMP_NUM_THREADS=1 ngspice -b deck.sp > run.log 2> run.err"} message]} {
        error "ngspice failed in $folder: $message"
    }
    foreach line [split [slurp [file join $folder run.log]] \n] {
        if {[regexp {^(switch \S+|\S+ = \S+)$} $line]} {
            puts $line
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::split_main $argv} message]} {
        puts stderr "split: $message"
        exit 1
    }
}
