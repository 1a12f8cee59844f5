namespace eval layout {
    variable shapes {}
    variable labels {}

    # VERTICAL PLAN
    variable nmos_top     1.09         ;# evaluate and output nfets hang from here
    variable row1_cut     {1.38 1.55}  ;# poly contacts of nfet-only gates
    variable row2_cut     {1.92 2.09}  ;# dynamic-node poly contact
    variable pmos_bottom  2.38
    variable keeper_floor 3.09         ;# lowest keeper gate contact
    variable ntap         {3.65 3.90}
    variable x_track      {2.45 2.74}  ;# met1, dynamic node
    variable node_tracks  {{1.06 1.32} {1.44 1.70}}  ;# met2, internal nodes of two fingers
    variable clock_link   {1.905 2.165} ;# met2, second foot to CLK

    # RULES USED IN PLACEMENT
    variable cut          0.17
    variable diff_over_cut 0.04
    variable diff_end     0.06
    variable cut_to_gate  0.055
    variable poly_end     0.13
    variable pad_side     0.05
    variable pad_end      0.08
    variable li_end       0.08
    variable tap_space    0.27
}

proc layout::rect {layer x1 y1 x2 y2} {
    variable shapes
    lappend shapes [list $layer \
        [template::snap $x1] [template::snap $y1] \
        [template::snap $x2] [template::snap $y2]]
}

proc layout::label {text layer x1 y1 x2 y2 {port {}}} {
    variable labels
    lappend labels [list $text $layer \
        [template::snap $x1] [template::snap $y1] \
        [template::snap $x2] [template::snap $y2] $port]
}

# Contact of one cut width centred on x, spanning y1 to y2, with its li
proc layout::diff_contact {type x y1 y2} {
    variable cut
    variable li_end
    set half [expr {$cut / 2.0}]
    rect $type [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    rect li [expr {$x - $half}] [expr {$y1 - $li_end}] [expr {$x + $half}] [expr {$y2 + $li_end}]
}

# Poly pad with its contact and li, cut centred on x
proc layout::poly_contact {x cut_span} {
    variable cut
    variable pad_side
    variable pad_end
    lassign $cut_span y1 y2
    set half [expr {$cut / 2.0}]
    rect poly [expr {$x - $half - $pad_side}] [expr {$y1 - $pad_end}] \
        [expr {$x + $half + $pad_side}] [expr {$y2 + $pad_end}]
    rect pc [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    rect li [expr {$x - $half}] [expr {$y1 - $pad_end}] [expr {$x + $half}] [expr {$y2 + $pad_end}]
}

proc layout::via_stack {x y1 y2} {
    variable cut
    set half [expr {$cut / 2.0}]
    rect mcon [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    rect met1 [expr {$x - $half - 0.03}] [expr {$y1 - 0.06}] [expr {$x + $half + 0.03}] [expr {$y2 + 0.06}]
}

# Shapes of a footed domino cell with a series evaluate stack, in microns
# from the cell's lower left corner. The plan holds
#   fingers      output inverter fingers (1, 2 or 4)
#   w_nout w_pout output nfet and pfet width per finger
#   w_eval       evaluate and foot nfet width
#   eval_fingers one evaluate stack, or two mirrored about the drain contact
#   w_pre        precharge pfet width
#   w_keep l_keep keeper pfet
#   stack        inputs from the dynamic node towards the foot
#   pins         input pins in port order
proc layout::domino {plan} {
    variable shapes {}
    variable labels {}
    foreach name {nmos_top row1_cut row2_cut pmos_bottom keeper_floor ntap x_track
                  node_tracks clock_link
                  cut diff_over_cut diff_end cut_to_gate poly_end li_end tap_space} {
        variable $name
    }
    dict with plan {}

    set half_cut [expr {$cut / 2.0}]
    set contact_half [expr {$half_cut + $diff_over_cut}]
    set gate_half 0.075
    set height $template::pitch
    set inputs [llength $stack]

    # COLUMNS
    # Output contacts sit on column centres and their gates on column edges.
    # The foot and the inputs sit on column centres, so their pins need no jog.
    set contacts {}
    for {set i 1} {$i <= $fingers + 1} {incr i} {
        lappend contacts [expr {($fingers + 1 - $i) % 2 ? "Y" : "G"}] [template::column_centre $i]
    }
    set x_gates {}
    for {set i 2} {$i <= $fingers + 1} {incr i} {
        lappend x_gates [template::column_edge $i]
    }
    set ground_column [template::column_centre [expr {$fingers + 1}]]

    # The shared ground contact sits right of its column so that the taller
    # evaluate diffusion clears the last output gate's end cap.
    set ground_contact [expr {$ground_column + 0.045}]
    set foot [template::column_centre [expr {$fingers + 2}]]
    set input_x {}
    set index [expr {$fingers + 2 + $inputs}]
    foreach input $stack {
        lappend input_x $input [template::column_centre $index]
        incr index -1
    }
    set n_dynamic [template::column_edge [expr {$fingers + 3 + $inputs}]]

    # Internal nodes sit between neighbouring gates, on column edges
    set nodes {}
    for {set i 0} {$i < $inputs} {incr i} {
        lappend nodes [template::column_edge [expr {$fingers + 3 + $i}]]
    }

    # A second stack mirrors the first about the drain contact. Its internal
    # nodes are joined to the first stack's on met2, so each evaluate device
    # is two fingers on the same nets.
    if {$eval_fingers == 2} {
        if {$inputs != 2} {
            error "two evaluate fingers are drawn for a stack of two inputs only"
        }
        set mirror [expr {2 * $n_dynamic}]
        set foot_two [expr {$mirror - $foot}]
        set input_two {}
        foreach {input x} $input_x {
            lappend input_two $input [expr {$mirror - $x}]
        }
        set ground_two [expr {$foot_two + $template::column / 2.0}]
        set n_end [expr {$ground_two + $contact_half}]
    } elseif {$eval_fingers == 1} {
        set n_end [expr {$n_dynamic + $contact_half}]
    } else {
        error "eval_fingers must be 1 or 2"
    }
    # Where precharge and keeper differ in width, the drain contact's taller
    # diffusion must clear the narrower gate's end cap by poly-to-diff spacing.
    set pre_gap [expr {$w_keep > $w_pre + 1e-9 ? 0.06 : 0.0}]
    set keep_gap [expr {$w_pre > $w_keep + 1e-9 ? 0.06 : 0.0}]
    set p_dynamic [expr {$foot + $gate_half + $cut_to_gate + $half_cut + $pre_gap}]
    set keeper_left [expr {$p_dynamic + $half_cut + $cut_to_gate + $keep_gap}]
    set keeper_right [expr {$keeper_left + $l_keep}]
    set keeper_centre [template::snap [expr {($keeper_left + $keeper_right) / 2.0}]]
    set p_supply [expr {$keeper_right + $cut_to_gate + $half_cut}]

    set p_end [expr {$p_supply + $contact_half}]

    # A short keeper brings its pad within li spacing of the supply contact,
    # so the supply riser steps right before it passes the pad.
    set riser [expr {$p_supply + max(0.0, 0.2 - $l_keep / 2.0 + 0.005)}]
    set riser_end [expr {$riser + $half_cut}]
    set right [expr {max($n_end, $p_end, $riser_end - 0.04)}]
    set width [expr {ceil(($right + $tap_space - 0.045) / $template::column - 1e-9) * $template::column}]
    set width [template::snap $width]

    # NMOS STRIP
    set n_out_bottom [expr {$nmos_top - $w_nout}]
    set n_eval_bottom [expr {$nmos_top - $w_eval}]
    set first [lindex $contacts 1]
    rect ndiff [expr {$first - $contact_half}] $n_out_bottom \
        [expr {$ground_contact + $contact_half}] $nmos_top
    rect ndiff [expr {$ground_contact - $contact_half}] $n_eval_bottom $n_end $nmos_top

    # PMOS STRIP
    set p_out_top [expr {$pmos_bottom + $w_pout}]
    set p_pre_top [expr {$pmos_bottom + $w_pre}]
    set p_keep_top [expr {$pmos_bottom + $w_keep}]
    set p_mid_top [expr {max($p_pre_top, $p_keep_top)}]
    rect pdiff [expr {$first - $contact_half}] $pmos_bottom \
        [expr {$ground_column + $contact_half}] $p_out_top
    rect pdiff [expr {$ground_column - $contact_half}] $pmos_bottom $p_dynamic $p_pre_top
    rect pdiff [expr {$p_dynamic - $contact_half}] $pmos_bottom \
        [expr {$p_dynamic + $contact_half}] $p_mid_top
    rect pdiff $p_dynamic $pmos_bottom $p_end $p_keep_top

    # OUTPUT INVERTER GATES
    foreach x $x_gates {
        rect poly [expr {$x - $gate_half}] [expr {$n_out_bottom - $poly_end}] \
            [expr {$x + $gate_half}] [expr {$p_out_top + $poly_end}]
        rect nmos [expr {$x - $gate_half}] $n_out_bottom [expr {$x + $gate_half}] $nmos_top
        rect pmos [expr {$x - $gate_half}] $pmos_bottom [expr {$x + $gate_half}] $p_out_top
    }
    rect poly [expr {[lindex $x_gates 0] - $gate_half}] [expr {[lindex $row2_cut 0] - 0.08}] \
        $ground_column [expr {[lindex $row2_cut 1] + 0.08}]
    poly_contact $ground_column $row2_cut

    # FOOT AND PRECHARGE
    rect poly [expr {$foot - $gate_half}] [expr {$n_eval_bottom - $poly_end}] \
        [expr {$foot + $gate_half}] [expr {$p_pre_top + $poly_end}]
    rect nmoslvt [expr {$foot - $gate_half}] $n_eval_bottom [expr {$foot + $gate_half}] $nmos_top
    rect pmos [expr {$foot - $gate_half}] $pmos_bottom [expr {$foot + $gate_half}] $p_pre_top
    poly_contact [expr {$foot - 0.02}] $row1_cut

    # EVALUATE STACK
    set row1_pad [list [expr {[lindex $row1_cut 0] - 0.08}] [expr {[lindex $row1_cut 1] + 0.08}]]
    set row2_pad [list [expr {[lindex $row2_cut 0] - 0.08}] [expr {[lindex $row2_cut 1] + 0.08}]]
    set pin_x {}
    if {$eval_fingers == 1} {
        # Neighbouring pads are jogged apart to keep poly spacing at 0.46 um pitch
        set position 0
        foreach {input x} $input_x {
            rect poly [expr {$x - $gate_half}] [expr {$n_eval_bottom - $poly_end}] \
                [expr {$x + $gate_half}] [lindex $row1_cut 0]
            rect nmoslvt [expr {$x - $gate_half}] $n_eval_bottom [expr {$x + $gate_half}] $nmos_top
            set jog [expr {$position == 0 && $inputs > 1 ? 0.02 : 0.0}]
            poly_contact [expr {$x + $jog}] $row1_cut
            lappend pin_x $input $x
            incr position
        }
    } else {
        # The inner input joins its mirror on a row-1 poly bar. The outer one
        # joins on a thin bar above row 1, low enough to clear the keeper's end
        # cap, and takes its contact on row 1 at the mirrored gate.
        set outer_bar [list [lindex $row2_pad 0] [expr {[lindex $row2_pad 0] + 0.15}]]
        set position 0
        foreach {input x} $input_x {
            set x_two [dict get $input_two $input]
            set bar [expr {$position == 0 ? $row1_pad : $outer_bar}]
            foreach gate [list $x $x_two] {
                rect poly [expr {$gate - $gate_half}] [expr {$n_eval_bottom - $poly_end}] \
                    [expr {$gate + $gate_half}] [lindex $bar 0]
                rect nmoslvt [expr {$gate - $gate_half}] $n_eval_bottom [expr {$gate + $gate_half}] $nmos_top
            }
            rect poly [expr {min($x, $x_two) - $gate_half}] [lindex $bar 0] \
                [expr {max($x, $x_two) + $gate_half}] [lindex $bar 1]
            set pad [expr {$position == 0 ? $x : $x_two}]
            poly_contact $pad $row1_cut
            lappend pin_x $input $pad
            incr position
        }

        # Second foot, its pad jogged clear of the outer input's, linked to CLK on met2
        rect poly [expr {$foot_two - $gate_half}] [expr {$n_eval_bottom - $poly_end}] \
            [expr {$foot_two + $gate_half}] [lindex $row1_cut 0]
        rect nmoslvt [expr {$foot_two - $gate_half}] $n_eval_bottom \
            [expr {$foot_two + $gate_half}] $nmos_top
        poly_contact [expr {$foot_two + 0.02}] $row1_cut
        lassign $clock_link link_bottom link_top
        foreach x [list $foot $foot_two] {
            rect li [expr {$x - 0.105}] [lindex $row1_pad 0] [expr {$x + 0.105}] [lindex $row2_pad 1]
            rect mcon [expr {$x - $half_cut}] [expr {$link_bottom + 0.045}] \
                [expr {$x + $half_cut}] [expr {$link_top - 0.045}]
            rect met1 [expr {$x - 0.13}] [expr {$link_bottom - 0.03}] \
                [expr {$x + 0.13}] [expr {$link_top + 0.03}]
            rect via1 [expr {$x - 0.13}] $link_bottom [expr {$x + 0.13}] $link_top
        }
        rect met2 [expr {$foot - 0.16}] $link_bottom [expr {$foot_two + 0.16}] $link_top

        # Internal nodes of the two stacks, innermost on the lower track
        set n_cut [list [expr {$n_eval_bottom + $diff_end}] [expr {$nmos_top - $diff_end}]]
        set track_index 0
        foreach x [lreverse $nodes] {
            set x_two [expr {$mirror - $x}]
            lassign [lindex $node_tracks $track_index] track_bottom track_top
            foreach node [list $x $x_two] {
                diff_contact ndc $node {*}$n_cut
                rect mcon [expr {$node - $half_cut}] [expr {[lindex $n_cut 1] - $cut}] \
                    [expr {$node + $half_cut}] [lindex $n_cut 1]
                rect met1 [expr {$node - 0.13}] [expr {[lindex $n_cut 1] - $cut - 0.06}] \
                    [expr {$node + 0.13}] [expr {$track_top + 0.03}]
                rect via1 [expr {$node - 0.13}] $track_bottom [expr {$node + 0.13}] $track_top
                rect met2 [expr {$node - 0.16}] $track_bottom [expr {$node + 0.16}] $track_top
            }
            # The outer line thins where it passes over the inner vias
            set line_bottom [expr {$track_index == 0 ? $track_bottom : $track_top - 0.20}]
            rect met2 $x $line_bottom $x_two $track_top
            incr track_index
        }
        diff_contact ndc $ground_two {*}$n_cut
        rect li [expr {$ground_two - $half_cut}] [expr {-$half_cut}] \
            [expr {$ground_two + $half_cut}] [expr {[lindex $n_cut 1] + $li_end}]
        rect mcon [expr {$ground_two - $half_cut}] [expr {-$half_cut}] \
            [expr {$ground_two + $half_cut}] $half_cut
    }

    # KEEPER
    # The gate contact sits above the keeper's diffusion and rises with it to
    # keep li spacing from the drain contact below.
    set lowest [expr {$p_mid_top - $diff_end + 2 * $li_end + 0.17}]
    set keeper_bottom [expr {max($keeper_floor, $lowest)}]
    set keeper_cut [list $keeper_bottom [expr {$keeper_bottom + $cut}]]
    set y_route [list [expr {[lindex $keeper_cut 0] - 0.06}] [expr {[lindex $keeper_cut 1] + 0.06}]]
    set keeper_pad_bottom [expr {[lindex $keeper_cut 0] - 0.08}]
    rect poly $keeper_left [expr {$pmos_bottom - $poly_end}] $keeper_right $keeper_pad_bottom
    rect pmos $keeper_left $pmos_bottom $keeper_right $p_keep_top
    poly_contact $keeper_centre $keeper_cut
    if {$l_keep > 0.27} {
        rect poly $keeper_left $keeper_pad_bottom $keeper_right [expr {[lindex $keeper_cut 1] + 0.08}]
    }

    # DIFFUSION CONTACTS
    set n_out_cut [list [expr {$n_out_bottom + $diff_end}] [expr {$nmos_top - $diff_end}]]
    set n_eval_cut [list [expr {$n_eval_bottom + $diff_end}] [expr {$nmos_top - $diff_end}]]
    set p_out_cut [list [expr {$pmos_bottom + $diff_end}] [expr {$p_out_top - $diff_end}]]
    set p_mid_cut [list [expr {$pmos_bottom + $diff_end}] [expr {$p_mid_top - $diff_end}]]
    set p_keep_cut [list [expr {$pmos_bottom + $diff_end}] [expr {$p_keep_top - $diff_end}]]
    foreach {net x} $contacts {
        if {$x == $ground_column} {
            diff_contact ndc $ground_contact {*}$n_eval_cut
        } else {
            diff_contact ndc $x {*}$n_out_cut
        }
        diff_contact pdc $x {*}$p_out_cut
    }
    diff_contact ndc $n_dynamic {*}$n_eval_cut
    diff_contact pdc $p_dynamic {*}$p_mid_cut
    diff_contact pdc $p_supply {*}$p_keep_cut

    # OUTPUT NET
    set y_columns {}
    foreach {net x} $contacts {
        if {$net ne "Y"} continue
        lappend y_columns $x
        rect li [expr {$x - $half_cut}] [expr {[lindex $n_out_cut 0] - $li_end}] \
            [expr {$x + $half_cut}] [expr {[lindex $p_out_cut 1] + $li_end}]
        via_stack $x {*}$keeper_cut
    }
    if {[llength $y_columns] > 1} {
        rect li [expr {[lindex $y_columns 0] - $half_cut}] [lindex $row1_pad 0] \
            [expr {[lindex $y_columns end] + $half_cut}] [lindex $row1_pad 1]
    }
    via_stack $keeper_centre {*}$keeper_cut
    rect met1 [expr {[lindex $y_columns 0] - $half_cut - 0.06}] [lindex $y_route 0] \
        [expr {$keeper_centre + $half_cut + 0.06}] [lindex $y_route 1]

    # DYNAMIC NET
    via_stack $ground_column {*}$row2_cut
    set n_top_cut [list [expr {$nmos_top - $diff_end - $cut}] [expr {$nmos_top - $diff_end}]]
    via_stack $n_dynamic {*}$n_top_cut
    set p_centre [expr {($pmos_bottom + $p_mid_top) / 2.0}]
    via_stack $p_dynamic [expr {$p_centre - $half_cut}] [expr {$p_centre + $half_cut}]
    rect met1 [expr {$ground_column - $half_cut - 0.06}] [lindex $x_track 0] \
        [expr {$n_dynamic + $half_cut + 0.03}] [lindex $x_track 1]
    rect met1 [expr {$ground_column - $half_cut - 0.03}] [expr {[lindex $row2_cut 0] - 0.06}] \
        [expr {$ground_column + $half_cut + 0.03}] [lindex $x_track 1]
    rect met1 [expr {$n_dynamic - $half_cut - 0.03}] [expr {[lindex $n_top_cut 0] - 0.06}] \
        [expr {$n_dynamic + $half_cut + 0.03}] [lindex $x_track 1]

    # SUPPLY CONTACTS
    set g_columns {}
    foreach {net x} $contacts {
        if {$net ne "G"} continue
        lappend g_columns $x
        set top [lindex $n_out_cut 1]
        if {$x == $ground_column} {
            set x $ground_contact
            set top [lindex $n_eval_cut 1]
        }
        rect li [expr {$x - $half_cut}] [expr {-$half_cut}] [expr {$x + $half_cut}] [expr {$top + $li_end}]
        rect mcon [expr {$x - $half_cut}] [expr {-$half_cut}] [expr {$x + $half_cut}] $half_cut
    }
    foreach x $g_columns {
        rect li [expr {$x - $half_cut}] [expr {[lindex $p_out_cut 0] - $li_end}] \
            [expr {$x + $half_cut}] [expr {$height + $half_cut}]
        rect mcon [expr {$x - $half_cut}] [expr {$height - $half_cut}] \
            [expr {$x + $half_cut}] [expr {$height + $half_cut}]
    }

    set jog_top [expr {[lindex $p_keep_cut 1] + $li_end}]
    rect li [expr {$p_supply - $half_cut}] [expr {$jog_top - $cut}] \
        [expr {$riser + $half_cut}] $jog_top
    rect li [expr {$riser - $half_cut}] [expr {$jog_top - $cut}] \
        [expr {$riser + $half_cut}] [expr {$height + $half_cut}]
    rect mcon [expr {$riser - $half_cut}] [expr {$height - $half_cut}] \
        [expr {$riser + $half_cut}] [expr {$height + $half_cut}]

    # WELL AND TAPS
    rect nwell 0 $template::well_bottom $width $height
    lassign $ntap tap_bottom tap_top
    rect nsd 0.18 $tap_bottom [expr {$width - 0.18}] $tap_top
    rect nsc 0.30 [expr {$tap_bottom + 0.04}] [expr {$width - 0.30}] [expr {$tap_top - 0.04}]
    rect li 0.22 [expr {$tap_bottom + 0.04}] [expr {$width - 0.22}] [expr {$tap_top - 0.04}]

    set vnb $template::vnb_centre
    rect psd 0.045 [expr {$vnb - 0.21}] 0.295 [expr {$vnb + 0.21}]
    rect psc 0.085 [expr {$vnb - 0.085}] 0.255 [expr {$vnb + 0.085}]
    rect li 0.085 [expr {$vnb - 0.165}] 0.255 [expr {$vnb + 0.165}]
    rect mcon 0.085 [expr {$vnb - 0.085}] 0.255 [expr {$vnb + 0.085}]
    rect met1 0.04 [expr {$vnb - 0.16}] 0.30 [expr {$vnb + 0.16}]
    rect via1 0.04 [expr {$vnb - 0.13}] 0.30 [expr {$vnb + 0.13}]

    # RAILS AND STRAP
    set rail [expr {$template::rail_width / 2.0}]
    rect met1 0 [expr {-$rail}] $width $rail
    rect met1 0 [expr {$height - $rail}] $width [expr {$height + $rail}]
    set strap [expr {$template::vnb_width / 2.0}]
    rect met2 0 [expr {$vnb - $strap}] $width [expr {$vnb + $strap}]

    # PINS AND LABELS
    lassign $row1_pad pad_bottom pad_top
    set pin_top [lindex $row2_pad 1]
    set index 1
    foreach input $pins {
        set x [dict get $pin_x $input]
        rect li [expr {$x - 0.105}] $pad_bottom [expr {$x + 0.105}] $pin_top
        label $input li [expr {$x - 0.085}] $pad_bottom [expr {$x + 0.085}] $pad_top \
            [list $index input signal]
        incr index
    }
    rect li [expr {$foot - 0.105}] $pad_bottom [expr {$foot + 0.105}] $pin_top
    label CLK li [expr {$foot - 0.085}] $pad_bottom [expr {$foot + 0.085}] $pad_top \
        [list $index input clock]
    incr index
    set x [lindex $y_columns 0]
    label Y li [expr {$x - $half_cut}] $pad_bottom [expr {$x + $half_cut}] $pad_top \
        [list $index output signal]
    incr index
    label VPWR met1 0 [expr {$height - $rail}] $width [expr {$height + $rail}] \
        [list $index inout power]
    incr index
    label VGND met1 0 [expr {-$rail}] $width $rail [list $index inout ground]
    incr index
    label VNB met2 0 [expr {$vnb - $strap}] $width [expr {$vnb + $strap}] \
        [list $index inout ground]
    label dynamic li [expr {$p_dynamic - $half_cut}] [lindex $p_mid_cut 0] \
        [expr {$p_dynamic + $half_cut}] [lindex $p_mid_cut 1]

    return [dict create width $width height $height shapes $shapes labels $labels]
}
