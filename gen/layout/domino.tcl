source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval layout {
    variable contact_li {}

    # VERTICAL PLAN
    variable nmos_top     1.09         ;# evaluate and output nfets hang from here
    variable rows         {{1.36 1.53} {1.79 1.96}}  ;# poly contacts of even and odd chain gates
    variable row2_cut     {1.92 2.09}  ;# output inverter's poly contact
    variable pmos_bottom  2.38
    variable keeper_floor 3.09         ;# lowest keeper gate contact
    variable ntap         {3.65 3.90}
    variable x_track      {2.45 2.74}  ;# met1, dynamic node
    variable pin_top      2.17

    # ROUTING TRACKS
    # Node tracks take an mcon on the diffusion contact (met1 inside the
    # evaluate diffusion) or a met1 riser and via1 (met2). Input tracks take
    # an mcon on the gate's li, and a via1 as well on met2.
    variable tracks {
        T0 {layer met1 centre 0.495 reach node}
        N1 {layer met2 centre 1.19  reach both}
        T1 {layer met1 centre 0.865 reach node}
        P1 {layer met1 centre 1.60  reach input}
        P2 {layer met1 centre 1.975 reach input}
        N2 {layer met2 centre 1.59  reach both}
        N3 {layer met2 centre 1.99  reach both}
        P3 {layer met1 centre 2.40  reach input}
        P4 {layer met1 centre 2.77  reach input}
        P5 {layer met1 centre 3.14  reach input}
        M4 {layer met2 centre 2.59  reach input}
        M5 {layer met2 centre 2.99  reach input}
        M6 {layer met2 centre 3.39  reach input}
    }

    # Upper met2 tracks reached from an input's gate pad by a via and a met2
    # riser. Only a cell with two output stages takes them, because its
    # stages cover the gates at both ends, where an li riser to the pin
    # would meet the keeper's contacts.
    variable pad_tracks {
        R4 {layer met2 centre 2.59 reach input access pad}
        R5 {layer met2 centre 2.99 reach input access pad}
        R6 {layer met2 centre 3.39 reach input access pad}
    }
    variable active_tracks {}

    # RULES USED IN PLACEMENT
    variable diff_over_cut 0.04
    variable diff_end     0.06
    variable cut_to_gate  0.055
    variable poly_end     0.13
    variable tap_space    0.27
}

# CHAIN PLACEMENT
# Gates sit on column centres and diffusion contacts on column edges. A
# diffusion break skips three columns' worth of pitch, so the two diffusion
# ends clear each other by the diffusion spacing.
proc layout::place_chain {chain first_slot ground_x} {
    set contacts {}
    set gates {}
    set slot $first_slot
    set segment_index 0
    foreach segment $chain {
        if {$segment_index == 0} {
            lappend contacts [list [lindex $segment 0] $ground_x 0]
        } else {
            incr slot 2
            lappend contacts [list [lindex $segment 0] [template::column_edge [expr {$slot + 1}]] $segment_index]
        }
        foreach {gate node} [lrange $segment 1 end] {
            lassign $gate input index
            lappend gates [list $input [template::column_centre [expr {$slot + 1}]] $index [expr {($slot - $first_slot) % 2}]]
            lappend contacts [list $node [template::column_edge [expr {$slot + 2}]] $segment_index]
            incr slot
        }
        incr segment_index
    }
    return [list $contacts $gates]
}

# Shapes of one routed net on one track
proc layout::net_shapes {net kind track terminals exit} {
    variable active_tracks
    variable cut
    variable x_track
    set half [expr {$cut / 2.0}]
    set layer [dict get $active_tracks $track layer]
    set centre [dict get $active_tracks $track centre]
    set access [expr {[dict exists $active_tracks $track access] ? [dict get $active_tracks $track access] : ""}]
    set shapes {}
    set xs [concat [lmap terminal $terminals {lindex $terminal 0}] [expr {$exit eq "" ? {} : $exit}]]
    set left [tcl::mathfunc::min {*}$xs]
    set right [tcl::mathfunc::max {*}$xs]
    set n_top_cut [list [expr {$layout::nmos_top - $layout::diff_end - $cut}] [expr {$layout::nmos_top - $layout::diff_end}]]

    # A node track inside the diffusion needs the contacts' li under its mcons
    if {$kind eq "node" && $layer eq "met1"} {
        lassign $layout::contact_li li_bottom li_top
        if {$centre - $half < $li_bottom - 1e-9 || $centre + $half > $li_top + 1e-9} {
            return {}
        }
    }

    if {$layer eq "met1"} {
        lappend shapes [list met1 [expr {$left - $half - 0.06}] [expr {$centre - $half - 0.03}] \
            [expr {$right + $half + 0.06}] [expr {$centre + $half + 0.03}] $net]
    } else {
        lappend shapes [list met2 [expr {$left - 0.16}] [expr {$centre - 0.13}] \
            [expr {$right + 0.16}] [expr {$centre + 0.13}] $net]
    }
    foreach terminal $terminals {
        lassign $terminal x pad_bottom pad_top place
        # A standing pfet's drain above the chain, reached by an li drop
        # from its contact to the track
        if {$place eq "drop"} {
            set top [lindex [lindex [drop_rows] 0] 1]
            lappend shapes [list li [expr {$x - $half}] [expr {$centre - $half}] [expr {$x + $half}] $top $net]
            lappend shapes [list mcon [expr {$x - $half}] [expr {$centre - $half}] \
                [expr {$x + $half}] [expr {$centre + $half}] ""]
            if {$layer eq "met2"} {
                lappend shapes [list met1 [expr {$x - 0.16}] [expr {$centre - 0.13}] \
                    [expr {$x + 0.16}] [expr {$centre + 0.13}] $net]
                lappend shapes [list via1 [expr {$x - 0.13}] [expr {$centre - 0.13}] \
                    [expr {$x + 0.13}] [expr {$centre + 0.13}] ""]
            }
            continue
        }
        if {$access eq "pad"} {
            set pad_centre [expr {($pad_bottom + $pad_top) / 2.0}]
            lappend shapes [list mcon [expr {$x - $half}] [expr {$pad_centre - $half}] \
                [expr {$x + $half}] [expr {$pad_centre + $half}] ""]
            lappend shapes [list met1 [expr {$x - 0.16}] [expr {$pad_centre - 0.13}] \
                [expr {$x + 0.16}] [expr {$pad_centre + 0.13}] $net]
            lappend shapes [list via1 [expr {$x - 0.13}] [expr {$pad_centre - 0.13}] \
                [expr {$x + 0.13}] [expr {$pad_centre + 0.13}] ""]
            lappend shapes [list met2 [expr {$x - 0.16}] [expr {min($pad_centre, $centre) - 0.13}] \
                [expr {$x + 0.16}] [expr {max($pad_centre, $centre) + 0.13}] $net]
            continue
        }
        if {$kind eq "input"} {
            set low [expr {min($pad_bottom, $centre - $half)}]
            set high [expr {max($pad_top, $centre + $half)}]
            lappend shapes [list li [expr {$x - $half}] $low [expr {$x + $half}] $high $net]
        }
        if {$layer eq "met1"} {
            lappend shapes [list mcon [expr {$x - $half}] [expr {$centre - $half}] \
                [expr {$x + $half}] [expr {$centre + $half}] ""]
        } elseif {$kind eq "node"} {
            lassign $n_top_cut cut_bottom cut_top
            lappend shapes [list mcon [expr {$x - $half}] $cut_bottom [expr {$x + $half}] $cut_top ""]
            lappend shapes [list met1 [expr {$x - 0.16}] [expr {$cut_bottom - 0.06}] \
                [expr {$x + 0.16}] [expr {$centre + 0.13}] $net]
            lappend shapes [list via1 [expr {$x - 0.13}] [expr {$centre - 0.13}] \
                [expr {$x + 0.13}] [expr {$centre + 0.13}] ""]
        } else {
            lappend shapes [list mcon [expr {$x - $half}] [expr {$centre - $half}] \
                [expr {$x + $half}] [expr {$centre + $half}] ""]
            lappend shapes [list met1 [expr {$x - 0.16}] [expr {$centre - 0.13}] \
                [expr {$x + 0.16}] [expr {$centre + 0.13}] $net]
            lappend shapes [list via1 [expr {$x - 0.13}] [expr {$centre - 0.13}] \
                [expr {$x + 0.13}] [expr {$centre + 0.13}] ""]
        }
    }

    # The dynamic node leaves the chain on the output inverter's gate column
    # and rises there to join the gate contact
    if {$exit ne ""} {
        set rise_top [expr {[lindex $layout::row2_cut 0] - 0.06}]
        if {$layer eq "met2"} {
            lappend shapes [list via1 [expr {$exit - 0.13}] [expr {$centre - 0.13}] \
                [expr {$exit + 0.13}] [expr {$centre + 0.13}] ""]
            lappend shapes [list met1 [expr {$exit - 0.16}] [expr {$centre - 0.13}] \
                [expr {$exit + 0.16}] $rise_top $net]
        } else {
            lappend shapes [list met1 [expr {$exit - $half - 0.03}] [expr {$centre - $half - 0.03}] \
                [expr {$exit + $half + 0.03}] $rise_top $net]
        }
    }
    return $shapes
}

# Tracks for every net that joins more than one terminal, by depth-first
# search in a fixed order. Returns {net track ...} or an error. Each net's
# tracks are checked against the fixed shapes once; the search then checks
# the nets against each other and drops a choice that leaves a later net no
# track, which finds the same first assignment sooner.
proc layout::route {fixed nets} {
    variable active_tracks
    set order [lsort -command layout::by_span -decreasing $nets]
    set options [dict create]
    foreach net $order {
        lassign $net name kind terminals exit
        dict set options $name {}
        dict for {track info} $active_tracks {
            set reach [dict get $info reach]
            if {$reach ne "both" && $reach ne $kind} continue
            set shapes [net_shapes $name $kind $track $terminals $exit]
            if {![llength $shapes] || [llength [conflicts $fixed $shapes]]} continue
            dict lappend options $name [list $track $shapes]
        }
    }
    set result [assign $options [lmap net $order {lindex $net 0}] {}]
    if {$result eq "none"} {
        error "no track assignment for nets [lmap net $order {lindex $net 0}]"
    }
    return $result
}

proc layout::by_span {first second} {
    set a [span $first]
    set b [span $second]
    return [expr {$a < $b ? -1 : ($a > $b ? 1 : [string compare [lindex $second 0] [lindex $first 0]])}]
}

proc layout::span {net} {
    lassign $net name kind terminals exit
    set xs [concat [lmap terminal $terminals {lindex $terminal 0}] [expr {$exit eq "" ? {} : $exit}]]
    return [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
}

proc layout::assign {options names chosen} {
    if {![llength $names]} {
        return $chosen
    }
    set rest [lassign $names name]
    foreach option [dict get $options $name] {
        lassign $option track shapes
        set left [dict create]
        set blocked 0
        foreach other $rest {
            set kept {}
            foreach candidate [dict get $options $other] {
                if {![llength [conflicts $shapes [lindex $candidate 1]]]} {
                    lappend kept $candidate
                }
            }
            if {![llength $kept]} {
                set blocked 1
                break
            }
            dict set left $other $kept
        }
        if {$blocked} continue
        set result [assign $left $rest [concat $chosen [list $name $track $shapes]]]
        if {$result ne "none"} {
            return $result
        }
    }
    return none
}

# Shapes of a footed domino cell, in microns from the cell's lower left
# corner. The plan holds the device sizes, the output fingers, the evaluate
# fingers and the network graph. A cell with two dynamic nodes has an output
# stage at each end of its evaluate diffusion, the right one a mirror image
# of the left, so its chains run from VGND back to VGND.
proc layout::domino {plan} {
    set graph [dict get $plan network]
    set fingers [dict get $plan eval_fingers]
    set feet [dict get $plan foot_fingers]
    set closed [expr {[llength [dict get $plan outputs]] == 2}]
    set errors {}
    # Every order of these networks is tried; dom_maj3_x4 routes first at the
    # 73rd of its 162 unbroken orders. The nets of a two-stage cell cross the
    # whole cell, so its orders are tried fewest crossing nets first.
    set chains [network::chains $graph $fingers 256 "" $feet $closed]
    if {$closed} {
        set exits [dict create]
        foreach {output node} [dict get $graph outputs] side {left right} {
            dict set exits $node $side
        }
        set chains [lsort -command [list layout::by_crowding $exits] $chains]
    }
    foreach chain $chains {
        if {![catch {draw $plan $chain} geometry]} {
            return $geometry
        }
        lappend errors $geometry
    }

    # Two fingers of a network can need more tracks than the cell has, as
    # with evaluate devices too narrow for the tracks inside their diffusion.
    # Folding the foot's two fingers into a diffusion of their own, at the
    # cost of one break, takes CLK's track off the length of the chain.
    if {$fingers == 2 && !$closed} {
        set folded [list VGND {CLK -1} foot {CLK -1} VGND]
        foreach chain [network::chains $graph $fingers 64 foot] {
            if {![catch {draw $plan [concat [list $folded] $chain]} geometry]} {
                return $geometry
            }
            lappend errors $geometry
        }
    }
    error "no diffusion order of the network can be routed: [lindex $errors 0]"
}

# Greatest count of node nets, and then of all nets, that cross one place
# of a chain, counted in half columns. A dynamic node's net runs on to its
# stage's end of the chain.
proc layout::crowding {chain exits} {
    set position 0
    set contacts [dict create]
    set gates [dict create]
    foreach segment $chain {
        foreach {node gate} $segment {
            if {$node ne "VGND"} {
                dict lappend contacts $node $position
            }
            if {$gate ne ""} {
                dict lappend gates [lindex $gate 0] [expr {$position + 1}]
            }
            incr position 2
        }
        incr position 2
    }
    set spans {}
    dict for {node places} $contacts {
        if {[dict exists $exits $node]} {
            lappend places [expr {[dict get $exits $node] eq "left" ? -2 : $position}]
        }
        if {[llength $places] > 1} {
            lappend spans [list node [tcl::mathfunc::min {*}$places] [tcl::mathfunc::max {*}$places]]
        }
    }
    dict for {input places} $gates {
        if {[llength $places] > 1} {
            lappend spans [list input [tcl::mathfunc::min {*}$places] [tcl::mathfunc::max {*}$places]]
        }
    }
    set node_most 0
    set most 0
    for {set x -2} {$x <= $position} {incr x} {
        set nodes 0
        set all 0
        foreach span $spans {
            lassign $span kind left right
            if {$left <= $x && $x < $right} {
                incr all
                if {$kind eq "node"} {
                    incr nodes
                }
            }
        }
        set node_most [expr {max($node_most, $nodes)}]
        set most [expr {max($most, $all)}]
    }
    return [list $node_most $most]
}

proc layout::by_crowding {exits first second} {
    lassign [crowding $first $exits] a1 a2
    lassign [crowding $second $exits] b1 b2
    return [expr {$a1 != $b1 ? $a1 - $b1 : $a2 - $b2}]
}

# Mirror image, about x = axis / 2, of the shapes and labels drawn since the
# given counts
proc layout::mirror {shape_mark label_mark axis} {
    variable shapes
    variable labels
    set moved {}
    foreach shape [lrange $shapes $shape_mark end] {
        lassign $shape layer x1 y1 x2 y2 net
        lappend moved [list $layer [template::snap [expr {$axis - $x2}]] $y1 \
            [template::snap [expr {$axis - $x1}]] $y2 $net]
    }
    set shapes [concat [lrange $shapes 0 [expr {$shape_mark - 1}]] $moved]
    set moved {}
    foreach label [lrange $labels $label_mark end] {
        lassign $label text layer x1 y1 x2 y2 port
        lappend moved [list $text $layer [template::snap [expr {$axis - $x2}]] $y1 \
            [template::snap [expr {$axis - $x1}]] $y2 $port]
    }
    set labels [concat [lrange $labels 0 [expr {$label_mark - 1}]] $moved]
}

# OUTPUT STAGE
# The output inverter, precharge pfet, keeper and their wiring for one
# dynamic node, drawn as the left stage of the cell. The stage dict holds the
# positions worked out in layout::draw. Returns the places of the output pin
# and the dynamic node's label.
proc layout::stage {stage output node} {
    foreach name {nmos_top rows row2_cut pmos_bottom x_track cut diff_end poly_end pad_end li_end} {
        variable $name
    }
    dict with stage {}
    set half_cut [expr {$cut / 2.0}]
    set height $template::pitch

    # NMOS STRIP
    set first [lindex $contacts 1]
    rect ndiff [expr {$first - $contact_half}] $n_out_bottom \
        [expr {$ground_contact + $contact_half}] $nmos_top

    # PMOS STRIP
    rect pdiff [expr {$first - $contact_half}] $pmos_bottom \
        [expr {$ground_column + $contact_half}] $p_out_top
    rect pdiff [expr {$ground_column - $contact_half}] $pmos_bottom $p_dynamic $p_pre_top
    rect pdiff [expr {$p_dynamic - $contact_half}] $pmos_bottom \
        [expr {$p_dynamic + $contact_half}] $p_mid_top
    rect pdiff $p_dynamic $pmos_bottom $p_end $p_keep_top

    # OUTPUT INVERTER GATES
    foreach x $x_gates {
        rect poly [expr {$x - $out_half}] [expr {$n_out_bottom - $poly_end}] \
            [expr {$x + $out_half}] [expr {$p_out_top + $poly_end}]
        rect nmos [expr {$x - $out_half}] $n_out_bottom [expr {$x + $out_half}] $nmos_top
        rect pmos [expr {$x - $out_half}] $pmos_bottom [expr {$x + $out_half}] $p_out_top
    }
    rect poly [expr {[lindex $x_gates 0] - $out_half}] [expr {[lindex $row2_cut 0] - 0.08}] \
        $ground_column [expr {[lindex $row2_cut 1] + 0.08}]
    poly_contact $ground_column $row2_cut $node

    # Precharge gate on the foot's poly
    rect pmos [expr {$foot - $out_half}] $pmos_bottom [expr {$foot + $out_half}] $p_pre_top

    # DIFFUSION CONTACTS
    foreach {net x} $contacts {
        set name [expr {$net eq "G" ? "VGND" : $output}]
        if {$x == $ground_column} {
            diff_contact ndc $ground_contact {*}$n_eval_cut VGND
        } else {
            diff_contact ndc $x {*}$n_out_cut $name
        }
        diff_contact pdc $x {*}$p_out_cut [expr {$net eq "G" ? "VPWR" : $output}]
    }
    diff_contact pdc $p_dynamic {*}$p_mid_cut $node
    diff_contact pdc $p_supply {*}$p_keep_cut VPWR

    # KEEPER
    # The gate contact sits above the keeper's diffusion and rises with it to
    # keep li spacing from the drain contact below.
    set y_route [list [expr {[lindex $keeper_cut 0] - 0.06}] [expr {[lindex $keeper_cut 1] + 0.06}]]
    set keeper_pad_bottom [expr {[lindex $keeper_cut 0] - 0.08}]
    rect poly $keeper_left [expr {$pmos_bottom - $poly_end}] $keeper_right $keeper_pad_bottom
    rect pmos $keeper_left $pmos_bottom $keeper_right $p_keep_top
    poly_contact $keeper_centre $keeper_cut $output
    if {$l_keep > 0.27} {
        rect poly $keeper_left $keeper_pad_bottom $keeper_right [expr {[lindex $keeper_cut 1] + 0.08}]
    }

    # OUTPUT NET
    set y_columns {}
    foreach {net x} $contacts {
        if {$net ne "Y"} continue
        lappend y_columns $x
        rect li [expr {$x - $half_cut}] [expr {[lindex $n_out_cut 0] - $li_end}] \
            [expr {$x + $half_cut}] [expr {max([lindex $p_out_cut 1] + $li_end, [lindex $keeper_cut 1])}] $output
        via_stack $x {*}$keeper_cut $output
    }
    set row1_pad [list [expr {[lindex $rows 0 0] - $pad_end}] [expr {[lindex $rows 0 1] + $pad_end}]]
    if {[llength $y_columns] > 1} {
        rect li [expr {[lindex $y_columns 0] - $half_cut}] [lindex $row1_pad 0] \
            [expr {[lindex $y_columns end] + $half_cut}] [lindex $row1_pad 1] $output
    }
    via_stack $keeper_centre {*}$keeper_cut $output
    rect met1 [expr {[lindex $y_columns 0] - $half_cut - 0.06}] [lindex $y_route 0] \
        [expr {$keeper_centre + $half_cut + 0.06}] [lindex $y_route 1] $output

    # DYNAMIC NET
    via_stack $ground_column {*}$row2_cut $node
    set p_centre [template::snap [expr {($pmos_bottom + $p_mid_top) / 2.0}]]
    via_stack $p_dynamic [expr {$p_centre - $half_cut}] [expr {$p_centre + $half_cut}] $node
    rect met1 [expr {$ground_column - $half_cut - 0.06}] [lindex $x_track 0] \
        [expr {$track_end + $half_cut + 0.03}] [lindex $x_track 1] $node
    rect met1 [expr {$ground_column - $half_cut - 0.03}] [expr {[lindex $row2_cut 0] - 0.06}] \
        [expr {$ground_column + $half_cut + 0.03}] [lindex $x_track 1] $node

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
        rect li [expr {$x - $half_cut}] [expr {-$half_cut}] [expr {$x + $half_cut}] [expr {$top + $li_end}] VGND
        rect mcon [expr {$x - $half_cut}] [expr {-$half_cut}] [expr {$x + $half_cut}] $half_cut
    }
    foreach x $g_columns {
        rect li [expr {$x - $half_cut}] [expr {[lindex $p_out_cut 0] - $li_end}] \
            [expr {$x + $half_cut}] [expr {$height + $half_cut}] VPWR
        rect mcon [expr {$x - $half_cut}] [expr {$height - $half_cut}] \
            [expr {$x + $half_cut}] [expr {$height + $half_cut}]
    }

    set jog_top [expr {[lindex $p_keep_cut 1] + $li_end}]
    rect li [expr {$p_supply - $half_cut}] [expr {$jog_top - $cut}] \
        [expr {$riser + $half_cut}] $jog_top VPWR
    rect li [expr {$riser - $half_cut}] [expr {$jog_top - $cut}] \
        [expr {$riser + $half_cut}] [expr {$height + $half_cut}] VPWR
    rect mcon [expr {$riser - $half_cut}] [expr {$height - $half_cut}] \
        [expr {$riser + $half_cut}] [expr {$height + $half_cut}]

    set x [lindex $y_columns 0]
    return [dict create \
        pin [list [expr {$x - $half_cut}] [lindex $row1_pad 0] [expr {$x + $half_cut}] [lindex $row1_pad 1]] \
        label [list [expr {$p_dynamic - $half_cut}] [lindex $p_mid_cut 0] \
            [expr {$p_dynamic + $half_cut}] [lindex $p_mid_cut 1]]]
}


# UPPER PRECHARGE
# A secondary precharge pfet above the chain stands on end: its diffusion
# runs up from the drain to the source, and its gate is a horizontal CLK
# poly bar that may serve several such pfets. The drain reaches its node
# by an li drop to the node's track, drawn by the router, so it must sit
# clear of the gates' pads. The source rises to VPWR on li. Returns the
# shapes, without the bar, and the drain as a router terminal.
proc layout::drop_pfet {x node width} {
    foreach name {pmos_bottom cut} {
        variable $name
    }
    set half [expr {$width / 2.0}]
    set half_cut [expr {$cut / 2.0}]
    lassign [drop_rows] drain_cut gate source_cut top

    set drawn [capture {
        rect pdiff [expr {$x - $half}] $pmos_bottom [expr {$x + $half}] $top
        rect pmos [expr {$x - $half}] [lindex $gate 0] [expr {$x + $half}] [lindex $gate 1]
        foreach span [list $drain_cut $source_cut] net [list $node VPWR] {
            rect pdc [expr {$x - $half_cut}] [lindex $span 0] [expr {$x + $half_cut}] [lindex $span 1]
            rect li [expr {$x - $half_cut - 0.08}] [lindex $span 0] [expr {$x + $half_cut + 0.08}] [lindex $span 1] $net
        }
        rect li [expr {$x - $half_cut}] [lindex $source_cut 0] [expr {$x + $half_cut}] \
            [expr {$template::pitch + $half_cut}] VPWR
        rect mcon [expr {$x - $half_cut}] [expr {$template::pitch - $half_cut}] \
            [expr {$x + $half_cut}] [expr {$template::pitch + $half_cut}]
    }]
    return [dict create shapes $drawn nodes [dict create $node [list $x 0 0 drop]]]
}

# Heights of a standing pfet: drain cut, gate, source cut and diffusion top
proc layout::drop_rows {} {
    variable pmos_bottom
    variable cut
    set drain [list [expr {$pmos_bottom + 0.06}] [expr {$pmos_bottom + 0.06 + $cut}]]
    set gate [list [expr {[lindex $drain 1] + 0.055}] [expr {[lindex $drain 1] + 0.205}]]
    set source [list [expr {[lindex $gate 1] + 0.055}] [expr {[lindex $gate 1] + 0.055 + $cut}]]
    return [list $drain $gate $source [expr {[lindex $source 1] + 0.06}]]
}

# The CLK bar from the first to the last x, past the outer pfets by the
# poly end cap
proc layout::drop_bar {from to} {
    lassign [drop_rows] - gate
    return [capture {
        rect poly [expr {min($from, $to)}] [lindex $gate 0] [expr {max($from, $to)}] [lindex $gate 1]
    }]
}

# Places for the pfets of a cell with two stages: side by side in the
# break, clear of the pads of the gates beside it, with the bar running to
# a CLK pad beside one of the stages, where no input's track has to pass
# the pad. Both node orders and both pad sides are given.
proc layout::break_places {nodes left right pads width} {
    set pitch [expr {$width + 0.27}]
    set clear 0.34
    set places {}
    set orders [list $nodes]
    if {[llength $nodes] == 2} {
        lappend orders [lreverse $nodes]
    }
    set length [expr {$pitch * ([llength $nodes] - 1)}]
    set first [expr {$left + $clear}]
    set last [expr {$right - $clear - $length}]
    foreach pad $pads {
        lassign $pad pad_x pad_cut
        foreach order $orders {
            for {set x $first} {$x <= $last + 1e-9} {set x [expr {$x + 0.115}]} {
                set place [dict create shapes {} nodes {} pads {}]
                set xs {}
                foreach node $order {
                    set at [template::snap [expr {$x + $pitch * [llength $xs]}]]
                    set pfet [drop_pfet $at $node $width]
                    lappend xs $at
                    dict set place shapes [concat [dict get $place shapes] [dict get $pfet shapes]]
                    dict set place nodes [dict merge [dict get $place nodes] [dict get $pfet nodes]]
                }
                set half [expr {$width / 2.0 + 0.13}]
                set ends [list [expr {[lindex $xs 0] - $half}] [expr {[lindex $xs end] + $half}] $pad_x]
                set pad_shapes [capture {poly_contact $pad_x $pad_cut CLK}]
                dict set place shapes [concat [dict get $place shapes] $pad_shapes \
                    [drop_bar [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]]
                dict set place pads [list [list CLK $pad_x [expr {[lindex $pad_cut 0] - $layout::pad_end}] \
                    [expr {[lindex $pad_cut 1] + $layout::pad_end}]]]
                lappend places $place
            }
        }
    }
    return $places
}

proc layout::draw {plan chain} {
    variable shapes {}
    variable labels {}
    foreach name {nmos_top rows row2_cut pmos_bottom keeper_floor ntap x_track pin_top
                  cut diff_over_cut diff_end cut_to_gate poly_end pad_end li_end tap_space} {
        variable $name
    }
    dict with plan {}

    set half_cut [expr {$cut / 2.0}]
    set contact_half [expr {$half_cut + $diff_over_cut}]
    set gate_half [expr {$l_eval / 2.0}]
    set out_half 0.075
    set height $template::pitch
    if {$l_eval > 0.46 - $cut - 2 * $cut_to_gate + 1e-9} {
        error "an evaluate length of $l_eval um does not fit a gate and a contact in one column"
    }
    set dynamic_nodes [dict get $network outputs]
    set two [expr {[llength $outputs] == 2}]
    set at_end [expr {!$two && $eval_fingers == 1 && [llength $precharged]}]
    set upper [expr {$at_end ? {} : $precharged}]

    # OUTPUT INVERTER COLUMNS
    # Output contacts sit on column centres and their gates on column edges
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

    # EVALUATE CHAIN
    lassign [place_chain $chain [expr {$fingers + 1}] $ground_contact] chain_contacts chain_gates
    set foot [lindex $chain_gates 0 1]
    set last_contact [lindex $chain_contacts end]

    # A cell with two stages and secondary precharge widens its break by a
    # column, so that two standing pfets fit above it clear of the pads.
    if {$two && [llength $upper]} {
        set break_x [expr {([lindex $chain_contacts [lsearch -exact -index 2 $chain_contacts 1] 1] \
            + [lindex [lsearch -all -inline -exact -index 2 $chain_contacts 0] end 1]) / 2.0}]
        set chain_gates [lmap gate $chain_gates {
            set x [lindex $gate 1]
            if {$x > $break_x} {
                list [lindex $gate 0] [template::snap [expr {$x + $template::column}]] \
                    [lindex $gate 2] [expr {1 - [lindex $gate 3]}]
            } else {
                set gate
            }
        }]
        set chain_contacts [lmap contact $chain_contacts {
            set x [lindex $contact 1]
            expr {$x > $break_x ? [lreplace $contact 1 1 [template::snap [expr {$x + $template::column}]]] : $contact}
        }]
        set last_contact [lindex $chain_contacts end]
    }

    # SPARE COLUMNS
    # In a cell with two stages, CLK joins the two feet on an upper met2
    # track, climbing from each foot's pad on a met2 riser. A spare column
    # of diffusion after each foot, with the foot node's contact beside the
    # next gate, keeps the foot node's track clear of that riser.
    if {$two} {
        set spares [list [expr {[lindex $chain_gates 0 1] + 0.01}] [expr {[lindex $chain_gates end 1] - 0.01}]]
        set chain_gates [lmap gate $chain_gates {
            set x [lindex $gate 1]
            set shift [expr {($x > [lindex $spares 0]) + ($x > [lindex $spares 1])}]
            list [lindex $gate 0] [template::snap [expr {$x + $shift * $template::column}]] \
                [lindex $gate 2] [expr {([lindex $gate 3] + $shift) % 2}]
        }]
        set chain_contacts [lmap contact $chain_contacts {
            set x [lindex $contact 1]
            set shift [expr {($x > [lindex $spares 0]) + ($x > [lindex $spares 1])}]
            lreplace $contact 1 1 [template::snap [expr {$x + $shift * $template::column}]]
        }]
        set last_contact [lindex $chain_contacts end]
    }

    # RIGHT STAGE
    # The chain ends on a foot finger and VGND. That foot must take the pad
    # row of the first, clear of the mirrored inverter's gate pad, so it moves
    # one column right where its row would be the other. The last contact
    # becomes the mirrored stage's ground contact.
    if {$two} {
        lassign [lindex $chain_gates end] input x index parity
        if {$index >= 0 || [lindex $last_contact 0] ne "VGND"} {
            error "the chain does not end on a foot finger and VGND"
        }
        if {$parity} {
            set x [expr {$x + $template::column}]
            set chain_gates [lreplace $chain_gates end end [list $input $x $index 0]]
        }
        set axis [expr {$foot + $x}]
        set last_contact [lreplace $last_contact 1 1 [expr {$axis - $ground_contact}]]
        set chain_contacts [lreplace $chain_contacts end end $last_contact]
    }

    # SECONDARY PRECHARGE
    # In a cell of one stage and one finger, the precharged internal node
    # ends the chain. Its last contact moves one column right, clear of the
    # last gate's pin, and a met2 strap there climbs to the drain of a pfet
    # beyond it, whose gate is a CLK terminal. The pfet's poly stops at its
    # pad above the nfets. Other cells precharge their nodes from pfets in
    # the n-well above the chain (UPPER PRECHARGE below).
    if {$at_end} {
        if {[llength $precharged] > 1} {
            error "one precharged internal node is drawn at the end of a chain, not [llength $precharged]"
        }
        if {[lindex $last_contact 0] ne [lindex $precharged 0]} {
            error "the chain does not end on the precharged node [lindex $precharged 0]"
        }
        set moved [expr {[lindex $last_contact 1] + $template::column}]
        set last_contact [lreplace $last_contact 1 1 $moved]
        set chain_contacts [lreplace $chain_contacts end end $last_contact]
        set pre2_drain $moved
        set pre2_gate [expr {$moved + $template::column / 2.0}]
        set pre2_source [expr {$moved + $template::column}]
        set n_right [expr {$pre2_source + $contact_half}]
    } else {
        set n_right [expr {[lindex $last_contact 1] + $contact_half}]
    }
    if {[llength $upper] > 2} {
        error "at most two internal nodes are precharged from above the chain, not [llength $upper]"
    }
    # A cell of one stage and two fingers stands its pfet past the chain's
    # last VGND contact, its bar on the last foot's poly.
    if {[llength $upper] && !$two} {
        lassign [lindex $chain_gates end] input x index
        if {$input ne "CLK" || $index >= 0 || [lindex $last_contact 0] ne "VGND"} {
            error "the chain does not end on a foot finger and VGND, where the secondary precharge stands"
        }
        if {[llength $upper] > 1} {
            error "one internal node is precharged past the chain's end, not [llength $upper]"
        }
        set end_x [template::snap [expr {[lindex $last_contact 1] + 0.34}]]
        set n_right [expr {max($n_right, $end_x + $w_pre / 2.0 + 0.13)}]
    }

    # A dynamic node with one contact at the end of the chain rises there.
    # Otherwise its contacts are joined on a track that leaves the chain on
    # the output inverter's gate column, which keeps the met1 above the
    # chain free for input tracks.
    set first_node [lindex $dynamic_nodes 1]
    set dynamic_contacts [lsearch -all -inline -index 0 -exact $chain_contacts $first_node]
    set exits [dict create $first_node $ground_column]
    set rise_at_end 0
    if {!$two && [llength $dynamic_contacts] == 1 && [lindex $last_contact 0] eq $first_node} {
        dict set exits $first_node [lindex $last_contact 1]
        set rise_at_end 1
    }
    if {$two} {
        dict set exits [lindex $dynamic_nodes 3] [expr {$axis - $ground_column}]
    }

    # P SIDE
    # Where precharge and keeper differ in width, the drain contact's taller
    # diffusion must clear the narrower gate's end cap by poly-to-diff spacing.
    set pre_gap [expr {$w_keep > $w_pre + 1e-9 ? 0.06 : 0.0}]
    set keep_gap [expr {$w_pre > $w_keep + 1e-9 ? 0.06 : 0.0}]
    set p_dynamic [expr {$foot + $out_half + $cut_to_gate + $half_cut + $pre_gap}]
    set keeper_left [expr {$p_dynamic + $half_cut + $cut_to_gate + $keep_gap}]
    set keeper_right [expr {$keeper_left + $l_keep}]
    set keeper_centre [template::snap [expr {($keeper_left + $keeper_right) / 2.0}]]
    set p_supply [expr {$keeper_right + $cut_to_gate + $half_cut}]
    set p_end [expr {$p_supply + $contact_half}]

    # A short keeper brings its pad within li spacing of the supply contact,
    # so the supply riser steps right before it passes the pad.
    set riser [expr {$p_supply + max(0.0, 0.2 - $l_keep / 2.0 + 0.005)}]
    set riser_end [expr {$riser + $half_cut}]
    set right [expr {max($n_right, $p_end, $riser_end - 0.04)}]
    if {$two} {
        # The two stages' p sides must clear each other by the tap spacing
        set stage_right [expr {max($p_end, $riser_end)}]
        if {2 * $stage_right + $tap_space > $axis + 1e-9} {
            error "the chain is too short for two output stages"
        }
        set width [template::snap $axis]
    } else {
        set width [expr {ceil(($right + $tap_space - 0.045) / $template::column - 1e-9) * $template::column}]
        set width [template::snap $width]
    }

    set n_out_bottom [expr {$nmos_top - $w_nout}]
    set n_eval_bottom [expr {$nmos_top - $w_eval}]
    set p_out_top [expr {$pmos_bottom + $w_pout}]
    set p_pre_top [expr {$pmos_bottom + $w_pre}]
    set p_keep_top [expr {$pmos_bottom + $w_keep}]
    set p_mid_top [expr {max($p_pre_top, $p_keep_top)}]
    set n_out_cut [list [expr {$n_out_bottom + $diff_end}] [expr {$nmos_top - $diff_end}]]
    set n_eval_cut [list [expr {$n_eval_bottom + $diff_end}] [expr {$nmos_top - $diff_end}]]
    set p_out_cut [list [expr {$pmos_bottom + $diff_end}] [expr {$p_out_top - $diff_end}]]
    set p_mid_cut [list [expr {$pmos_bottom + $diff_end}] [expr {$p_mid_top - $diff_end}]]
    set p_keep_cut [list [expr {$pmos_bottom + $diff_end}] [expr {$p_keep_top - $diff_end}]]
    set lowest [expr {$p_mid_top - $diff_end + 2 * $li_end + 0.17}]
    set keeper_bottom [expr {max($keeper_floor, $lowest)}]
    set keeper_cut [list $keeper_bottom [expr {$keeper_bottom + $cut}]]

    # OUTPUT STAGES
    set stage [dict create]
    foreach name {contacts x_gates ground_column ground_contact foot contact_half out_half
                  n_out_bottom p_out_top p_pre_top p_keep_top p_mid_top p_dynamic p_end p_supply
                  keeper_left keeper_right keeper_centre keeper_cut riser l_keep
                  n_out_cut n_eval_cut p_out_cut p_mid_cut p_keep_cut} {
        dict set stage $name [set $name]
    }
    dict set stage track_end [expr {$rise_at_end ? max([dict get $exits $first_node], $p_dynamic) : $p_dynamic}]
    set places [list [stage $stage [lindex $outputs 0] $first_node]]
    if {$two} {
        set shape_mark [llength $shapes]
        set label_mark [llength $labels]
        set place [stage $stage [lindex $outputs 1] [lindex $dynamic_nodes 3]]
        mirror $shape_mark $label_mark $axis
        foreach key {pin label} {
            lassign [dict get $place $key] x1 y1 x2 y2
            dict set place $key [list [expr {$axis - $x2}] $y1 [expr {$axis - $x1}] $y2]
        }
        lappend places $place
    }

    # EVALUATE DIFFUSION
    set segment_left [dict create]
    set segment_right [dict create]
    foreach contact $chain_contacts {
        lassign $contact node x segment
        if {![dict exists $segment_left $segment]} {
            dict set segment_left $segment $x
        }
        dict set segment_right $segment $x
    }
    dict for {segment x} $segment_left {
        rect ndiff [expr {$x - $contact_half}] $n_eval_bottom \
            [expr {[dict get $segment_right $segment] + $contact_half}] $nmos_top
    }

    # EVALUATE GATES
    # Gates alternate between two pad rows, so neighbouring pads keep poly
    # spacing at the 0.46 um pitch. A foot beside an output stage runs its
    # poly on up to be the precharge pfet's gate.
    set pads {}
    set gate_index 0
    set last_gate [expr {[llength $chain_gates] - 1}]
    foreach gate $chain_gates {
        lassign $gate input x index parity
        set cut_span [lindex $rows $parity]
        set stage_foot [expr {$gate_index == 0 || ($two && $gate_index == $last_gate)}]
        set top [expr {$stage_foot ? $p_pre_top + $poly_end : [lindex $cut_span 0]}]
        set half [expr {$index < 0 ? $out_half : $gate_half}]
        rect poly [expr {$x - $half}] [expr {$n_eval_bottom - $poly_end}] [expr {$x + $half}] $top
        rect nmoslvt [expr {$x - $half}] $n_eval_bottom [expr {$x + $half}] $nmos_top
        poly_contact $x $cut_span $input
        lappend pads [list $input $x [expr {[lindex $cut_span 0] - $pad_end}] [expr {[lindex $cut_span 1] + $pad_end}]]
        incr gate_index
    }

    # Pins on the first gate of each input, up to a common height
    set pin_x {}
    foreach pad $pads {
        lassign $pad input x bottom top
        if {![dict exists $pin_x $input]} {
            dict set pin_x $input [list $x $bottom $top]
            rect li [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $pin_top $input
        }
    }

    # EVALUATE CONTACTS
    set inner [lrange $chain_contacts 1 end]
    if {$two} {
        set inner [lrange $inner 0 end-1]
    }
    foreach contact $inner {
        lassign $contact node x
        diff_contact ndc $x {*}$n_eval_cut $node
        if {$node eq "VGND"} {
            rect li [expr {$x - $half_cut}] [expr {-$half_cut}] \
                [expr {$x + $half_cut}] [expr {[lindex $n_eval_cut 1] + $li_end}] VGND
            rect mcon [expr {$x - $half_cut}] [expr {-$half_cut}] [expr {$x + $half_cut}] $half_cut
        }
    }

    # WELL AND TAPS
    rect nwell 0 $template::well_bottom $width $height
    lassign $ntap tap_bottom tap_top
    # A keeper wider than about 0.6 um lifts its gate pad, and the output
    # columns' li that meets it, within li spacing of the tap, so the tap
    # stops short of each. A piece too short for a contact is left out.
    set gaps {}
    if {[lindex $keeper_cut 1] + $pad_end + 0.17 > $tap_bottom + 0.04 - 1e-9} {
        set gaps [list $keeper_centre]
        foreach {net x} $contacts {
            if {$net eq "Y"} {
                lappend gaps $x
            }
        }
        if {$two} {
            set gaps [concat $gaps [lmap x $gaps {expr {$axis - $x}}]]
        }
    }
    set pieces [list 0.18]
    foreach centre [lsort -real $gaps] {
        lappend pieces [expr {$centre - 0.3}] [expr {$centre + 0.3}]
    }
    lappend pieces [expr {$width - 0.18}]
    foreach {left right} $pieces {
        if {$right - $left < 0.6 - 1e-9} continue
        rect nsd $left $tap_bottom $right $tap_top
        rect nsc [expr {$left + 0.12}] [expr {$tap_bottom + 0.04}] [expr {$right - 0.12}] [expr {$tap_top - 0.04}]
        rect li [expr {$left + 0.04}] [expr {$tap_bottom + 0.04}] [expr {$right - 0.04}] [expr {$tap_top - 0.04}] VPWR
    }

    set vnb $template::vnb_centre
    rect psd 0.045 [expr {$vnb - 0.21}] 0.295 [expr {$vnb + 0.21}]
    rect psc 0.085 [expr {$vnb - 0.085}] 0.255 [expr {$vnb + 0.085}]
    rect li 0.085 [expr {$vnb - 0.165}] 0.255 [expr {$vnb + 0.165}] VNB
    rect mcon 0.085 [expr {$vnb - 0.085}] 0.255 [expr {$vnb + 0.085}]
    rect met1 0.04 [expr {$vnb - 0.16}] 0.30 [expr {$vnb + 0.16}] VNB
    rect via1 0.04 [expr {$vnb - 0.13}] 0.30 [expr {$vnb + 0.13}]

    # RAILS AND STRAP
    set rail [expr {$template::rail_width / 2.0}]
    rect met1 0 [expr {-$rail}] $width $rail VGND
    rect met1 0 [expr {$height - $rail}] $width [expr {$height + $rail}] VPWR
    set strap [expr {$template::vnb_width / 2.0}]
    rect met2 0 [expr {$vnb - $strap}] $width [expr {$vnb + $strap}] VNB

    if {$at_end} {
        set node [lindex $precharged 0]
        set p2_top [expr {$pmos_bottom + $w_pre}]
        set p2_cut [list [expr {$pmos_bottom + $diff_end}] [expr {$p2_top - $diff_end}]]
        rect pdiff [expr {$pre2_drain - $contact_half}] $pmos_bottom [expr {$pre2_source + $contact_half}] $p2_top
        set cut_span [lindex $rows [expr {[llength $chain_gates] % 2}]]
        rect poly [expr {$pre2_gate - $out_half}] [lindex $cut_span 0] [expr {$pre2_gate + $out_half}] [expr {$p2_top + $poly_end}]
        rect pmos [expr {$pre2_gate - $out_half}] $pmos_bottom [expr {$pre2_gate + $out_half}] $p2_top
        poly_contact $pre2_gate $cut_span CLK
        lappend pads [list CLK $pre2_gate [expr {[lindex $cut_span 0] - $pad_end}] [expr {[lindex $cut_span 1] + $pad_end}]]
        diff_contact pdc $pre2_drain {*}$p2_cut $node
        diff_contact pdc $pre2_source {*}$p2_cut VPWR
        rect li [expr {$pre2_source - $half_cut}] [lindex $p2_cut 0] [expr {$pre2_source + $half_cut}] [expr {$height + $half_cut}] VPWR
        rect mcon [expr {$pre2_source - $half_cut}] [expr {$height - $half_cut}] [expr {$pre2_source + $half_cut}] [expr {$height + $half_cut}]

        # Strap from the node's diffusion contact up to the pfet's drain
        set n_top_cut [list [expr {$nmos_top - $diff_end - $cut}] [expr {$nmos_top - $diff_end}]]
        # The strap meets the node's lowest met2 track height
        set low_centre [dict get $layout::tracks N1 centre]
        set low_via [list [expr {$low_centre - 0.13}] [expr {$low_centre + 0.13}]]
        set p_centre [template::snap [expr {($pmos_bottom + $p2_top) / 2.0}]]
        set high_via [list [expr {$p_centre - 0.13}] [expr {$p_centre + 0.13}]]
        rect mcon [expr {$pre2_drain - $half_cut}] [lindex $n_top_cut 0] [expr {$pre2_drain + $half_cut}] [lindex $n_top_cut 1]
        rect met1 [expr {$pre2_drain - 0.16}] [expr {[lindex $n_top_cut 0] - 0.06}] [expr {$pre2_drain + 0.16}] [lindex $low_via 1] $node
        rect via1 [expr {$pre2_drain - 0.13}] [lindex $low_via 0] [expr {$pre2_drain + 0.13}] [lindex $low_via 1]
        rect met2 [expr {$pre2_drain - 0.16}] [lindex $low_via 0] [expr {$pre2_drain + 0.16}] [lindex $high_via 1] $node
        rect via1 [expr {$pre2_drain - 0.13}] [lindex $high_via 0] [expr {$pre2_drain + 0.13}] [lindex $high_via 1]
        rect mcon [expr {$pre2_drain - $half_cut}] [expr {$p_centre - $half_cut}] [expr {$pre2_drain + $half_cut}] [expr {$p_centre + $half_cut}]
        rect met1 [expr {$pre2_drain - 0.16}] [expr {[lindex $high_via 0] - 0.03}] [expr {$pre2_drain + 0.16}] [expr {[lindex $high_via 1] + 0.03}] $node
    }

    # UPPER PRECHARGE
    # Each place to try for the pfets above the chain, as the shapes that
    # it adds and the terminals that it gives the router. A cell without
    # them has one place, with nothing in it.
    set places_tried [list [dict create shapes {} nodes {} pads {}]]
    if {[llength $upper] && $two} {
        set break_left [lindex [lsearch -all -inline -exact -index 2 $chain_contacts 0] end 1]
        set break_right [lindex $chain_contacts [lsearch -exact -index 2 $chain_contacts 1] 1]
        lassign [drop_rows] - gate
        set pad_cut [list [expr {([lindex $gate 0] + [lindex $gate 1] - $cut) / 2.0}] \
            [expr {([lindex $gate 0] + [lindex $gate 1] + $cut) / 2.0}]]
        # Clear of the stage's supply riser on li and of its diffusion by
        # the poly contact's spacing to p+ diffusion
        set pad_x [template::snap [expr {max($riser_end + 0.255, $p_end + 0.32)}]]
        set pads_tried [list [list [expr {$axis - $pad_x}] $pad_cut] [list $pad_x $pad_cut]]
        set places_tried [break_places $upper [expr {$break_left - 0.23}] [expr {$break_right + 0.23}] \
            $pads_tried $w_pre]
        if {![llength $places_tried]} {
            error "no room in the break for the secondary precharge of [join $upper {, }]"
        }
    } elseif {[llength $upper]} {
        lassign [lindex $chain_gates end] - foot_x - parity
        set foot_pad_top [expr {[lindex $rows $parity 1] + $pad_end}]
        set pfet [drop_pfet $end_x [lindex $upper 0] $w_pre]
        lassign [drop_rows] - gate
        set bar [drop_bar [expr {$foot_x - $out_half}] [expr {$end_x + $w_pre / 2.0 + 0.13}]]
        set foot_riser [capture {
            rect poly [expr {$foot_x - $out_half}] [expr {$foot_pad_top - 0.01}] [expr {$foot_x + $out_half}] [lindex $gate 1]
        }]
        set places_tried [list [dict create shapes [concat [dict get $pfet shapes] $bar $foot_riser] \
            nodes [dict get $pfet nodes] pads {}]]
    }

    # ROUTING
    # Nodes with more than one contact, inputs with more than one gate, and
    # each dynamic node where it does not end the chain
    set nodes [dict create]
    foreach contact [lrange $chain_contacts 1 end] {
        lassign $contact node x
        if {$node ne "VGND"} {
            dict lappend nodes $node [list $x 0 0]
        }
    }
    if {$rise_at_end} {
        set exit [dict get $exits $first_node]
        set n_top_cut [list [expr {$nmos_top - $diff_end - $cut}] [expr {$nmos_top - $diff_end}]]
        via_stack $exit {*}$n_top_cut $first_node
        rect met1 [expr {$exit - $half_cut - 0.03}] [expr {[lindex $n_top_cut 0] - 0.06}] \
            [expr {$exit + $half_cut + 0.03}] [lindex $x_track 1] $first_node
    }

    variable contact_li [list [expr {[lindex $n_eval_cut 0] - $li_end}] [expr {[lindex $n_eval_cut 1] + $li_end}]]
    variable active_tracks $layout::tracks
    if {$two} {
        set active_tracks [dict merge $active_tracks $layout::pad_tracks]
    }
    set base $shapes
    set failures {}
    foreach place $places_tried {
        set shapes [concat $base [dict get $place shapes]]
        set terminals_of [dict merge $nodes]
        dict for {node terminal} [dict get $place nodes] {
            dict lappend terminals_of $node $terminal
        }
        set nets {}
        dict for {node terminals} $terminals_of {
            set node_exit ""
            if {[dict exists $exits $node]} {
                if {$rise_at_end && $node eq $first_node} continue
                set node_exit [dict get $exits $node]
            } elseif {[llength $terminals] < 2} {
                continue
            }
            lappend nets [list $node node $terminals $node_exit]
        }
        set inputs [dict create]
        foreach pad [concat $pads [dict get $place pads]] {
            lassign $pad input x bottom top
            dict lappend inputs $input [list $x $bottom $top]
        }
        dict for {input terminals} $inputs {
            if {[llength $terminals] > 1} {
                lappend nets [list $input input $terminals ""]
            }
        }
        set routed {}
        if {![llength $nets] || ![catch {route $shapes $nets} routed]} {
            break
        }
        lappend failures $routed
        set routed none
    }
    if {$routed eq "none"} {
        error [lindex $failures 0]
    }
    foreach {net track net_shapes} $routed {
        foreach shape $net_shapes {
            rect {*}$shape
        }
    }
    set violations [conflicts {} $shapes]
    if {[llength $violations]} {
        error "shapes of different nets too close: [lindex $violations 0]"
    }

    # PINS AND LABELS
    set index 1
    foreach input $pins {
        lassign [dict get $pin_x $input] x bottom top
        label $input li [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $top \
            [list $index input signal]
        incr index
    }
    lassign [dict get $pin_x CLK] x bottom top
    label CLK li [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $top [list $index input clock]
    incr index
    foreach output $outputs stage_place $places {
        label $output li {*}[dict get $stage_place pin] [list $index output signal]
        incr index
    }
    label VPWR met1 0 [expr {$height - $rail}] $width [expr {$height + $rail}] \
        [list $index inout power]
    incr index
    label VGND met1 0 [expr {-$rail}] $width $rail [list $index inout ground]
    incr index
    label VNB met2 0 [expr {$vnb - $strap}] $width [expr {$vnb + $strap}] \
        [list $index inout ground]
    foreach {output node} $dynamic_nodes stage_place $places {
        label $node li {*}[dict get $stage_place label]
    }
    if {$at_end} {
        label [lindex $precharged 0] li [expr {$pre2_drain - $half_cut}] [lindex $p2_cut 0] \
            [expr {$pre2_drain + $half_cut}] [lindex $p2_cut 1]
    }
    set drain_cut [lindex [drop_rows] 0]
    dict for {node terminal} [dict get $place nodes] {
        set x [lindex $terminal 0]
        label $node li [expr {$x - $half_cut}] [lindex $drain_cut 0] [expr {$x + $half_cut}] [lindex $drain_cut 1]
    }

    return [dict create width $width height $height shapes $shapes labels $labels \
        chain $chain tracks [concat {*}[lmap {net track net_shapes} $routed {list $net $track}]]]
}
