source [file join [file dirname [file normalize [info script]]] draw.tcl]

# A footer column is drawn as vertical device stripes, as tall as the
# column allows, between one gate zone at the bottom edge and one at the
# top. Each source or drain stripe runs on li over the full height between
# the zones, and in every bit row it takes a met1 strap: onto the VGND_V
# rail, a via onto the row's VGND strap, or a via onto the row's VMID track.
namespace eval footer {
    # KINDS
    # order runs left to right: devices, {tap NET} (a tap stripe, "rise" if
    # it climbs into its net's tie), {well NET} where an n-well opens and
    # {end} where it closes. The column opens in the VBP well.
    # Each device: its Magic type, diffusion, the net of even and of odd
    # stripes, its gate net, the zone of its gate bar and the bar's heights
    # from the zone's edge.
    # pins: li gate tracks from the left edge, as zone and heights.
    # ties: li bars in the top zone that join a net's gate pads to the
    # stripes that rise into them, the devices whose stripes of that net rise.
    variable kinds {
        trimode {
            order {{tap VBP} P1 {end} {tap VGND} C1 N2 N3 N1}
            devices {
                P1 {type pmoshvt diff pdiff contact pdc even VGND odd VGND_V gate WAIT_N zone top bar {0.17 0.50}}
                C1 {type nmos diff ndiff contact ndc even VGND odd VGND gate VMID zone top bar {0.52 0.85}}
                N2 {type nmoslvt diff ndiff contact ndc even VGND odd VMID gate VMID zone top bar {0.52 0.85}}
                N3 {type nmos diff ndiff contact ndc even VGND odd VMID gate BYPASS zone bottom bar {0.52 0.85}}
                N1 {type nmos diff ndiff contact ndc even VGND_V odd VMID gate SLEEP_N zone bottom bar {0.17 0.50}}
            }
            pins {SLEEP_N {bottom 0.17 0.34} BYPASS {bottom 0.52 0.69} WAIT_N {top 0.17 0.34}}
            ties {VMID {0.52 0.85 N2}}
        }
        ulp {
            order {{tap VBP} P1 P3 {end} {tap VGND rise} {well VMID} P2 {tap VMID rise} {end} N2 C1 N3 N1}
            devices {
                P1 {type pmoshvt diff pdiff contact pdc even VGND odd VGND_V gate WAIT1_N zone top bar {0.52 0.85}}
                P3 {type pmoshvt diff pdiff contact pdc even VGND odd VGND_V gate WAIT2_N zone top bar {0.17 0.50}}
                P2 {type pmoslvt diff pdiff contact pdc even VMID odd MID gate VGND zone top bar {0.52 0.85}}
                N2 {type nmoslvt diff ndiff contact ndc even VGND odd MID gate VMID zone top bar {0.52 0.85}}
                C1 {type nmos diff ndiff contact ndc even VGND odd VGND gate VMID zone top bar {0.52 0.85}}
                N3 {type nmos diff ndiff contact ndc even VGND odd VMID gate BYPASS zone bottom bar {0.52 0.85}}
                N1 {type nmos diff ndiff contact ndc even VGND_V odd VMID gate SLEEP_N zone bottom bar {0.17 0.50}}
            }
            pins {SLEEP_N {bottom 0.17 0.34} BYPASS {bottom 0.52 0.69} WAIT2_N {top 0.17 0.34} WAIT1_N {top 0.52 0.69}}
            ties {VGND {0.52 0.85} VMID {0.52 0.85}}
        }
    }

    # SPACINGS ALONG THE COLUMN
    variable edge_tap   0.30    ;# n-tap from the left edge, inside the well
    variable tap_width  0.27
    variable well_over  0.20    ;# n-well past a diffusion or tap inside it
    variable tap_gap    0.40    ;# taps from wells and diffusions
    variable well_space 1.27    ;# n-wells at different potentials
    variable device_gap 0.80
    variable right_gap  0.23    ;# p-tap from the right edge, clear of the next cell's well
    variable row_clear  0.38    ;# met1 from a rail's centre

    # MET2 TRACKS OF INNER NETS, FROM THE ROW'S VGND_V EDGE
    variable inner_tracks {VMID 1.32 MID 1.96}
}

# Pitch of the stripes of a device of gate length L
proc footer::pitch {length} {
    return [template::snap [expr {max(0.46, $length + $layout::cut + 2 * 0.055)}]]
}

# Rails, straps and tracks of a column of bits rows, alternating in
# orientation with the first row's VGND_V rail at the bottom edge
proc footer::rows {bits} {
    set pitch $template::pitch
    set rows {}
    for {set row 0} {$row < $bits} {incr row} {
        set bottom [expr {$row * $pitch}]
        set top [expr {$bottom + $pitch}]
        if {$row % 2 == 0} {
            set vgnd_v $bottom
            set vpwr $top
            set sign 1
        } else {
            set vgnd_v $top
            set vpwr $bottom
            set sign -1
        }
        set edges [dict create bottom $bottom top $top vgnd_v $vgnd_v vpwr $vpwr \
            VGND [expr {$vgnd_v + $sign * $template::vnb_centre}]]
        foreach {net height} $footer::inner_tracks {
            dict set edges $net [expr {$vgnd_v + $sign * $height}]
        }
        lappend rows $edges
    }
    return $rows
}

# Heights of the rails of a column, as net and centre
proc footer::rails {bits} {
    set rails {}
    for {set k 0} {$k <= $bits} {incr k} {
        lappend rails [list [expr {$k % 2 ? "VPWR" : "VGND_V"}] [expr {$k * $template::pitch}]]
    }
    return $rails
}

# A device's stripes and gates from its left diffusion edge
proc footer::place {spec sizes left} {
    set pitch [pitch [dict get $sizes L]]
    set count [dict get $sizes m]
    set first [expr {$left + 0.125}]
    set stripes {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend stripes [list [template::snap [expr {$first + $i * $pitch}]] \
            [dict get $spec [expr {$i % 2 ? "odd" : "even"}]]]
    }
    set gates {}
    for {set i 0} {$i < $count} {incr i} {
        lappend gates [template::snap [expr {$first + ($i + 0.5) * $pitch}]]
    }
    return [dict create stripes $stripes gates $gates left $left \
        right [expr {$first + $count * $pitch + 0.125}]]
}

proc footer::column {plan} {
    variable kinds
    foreach name {edge_tap tap_width well_over tap_gap well_space device_gap right_gap inner_tracks} {
        variable $name
    }
    set layout::shapes {}
    set layout::labels {}
    set kind [dict get $kinds [dict get $plan kind]]
    set devices [dict get $kind devices]
    set height [dict get $plan height]
    set bits [dict get $plan bits]
    lassign [dict get $plan diffusion] low high
    set half_cut [expr {$layout::cut / 2.0}]
    set li_low [expr {$low - $layout::li_end}]
    set li_high [expr {$high + $layout::li_end}]

    # PLACEMENT
    # The gap before each item depends on what stands left of it.
    set x 0.0
    set previous start
    set placed [dict create]
    set taps {}
    set wells [list [list VBP 0.0]]
    set device_gaps [dict create start 0 tap $tap_gap device $device_gap well $well_over end $tap_gap]
    set tap_gaps [dict create start $edge_tap tap $tap_gap device $tap_gap well $well_over end $tap_gap]
    foreach item [dict get $kind order] {
        set what [lindex $item 0]
        if {[dict exists $devices $what]} {
            set x [expr {$x + [dict get $device_gaps $previous]}]
            dict set placed $what [place [dict get $devices $what] [dict get $plan devices $what] $x]
            set x [dict get $placed $what right]
            set previous device
            continue
        }
        switch -- $what {
            tap {
                set x [expr {$x + [dict get $tap_gaps $previous]}]
                lappend taps [list [expr {$x + $tap_width / 2.0}] [lindex $item 1] [expr {"rise" in $item}]]
                set x [expr {$x + $tap_width}]
                set previous tap
            }
            well {
                set closed [lindex $wells end 2]
                set x [template::snap [expr {max($x + $tap_gap, $closed + $well_space)}]]
                lappend wells [list [lindex $item 1] $x]
                set previous well
            }
            end {
                set x [template::snap [expr {$x + $well_over}]]
                lset wells end [list {*}[lindex $wells end] $x]
                set previous end
            }
            default {
                error "[dict get $plan name]: unknown item '$item' in the column's order"
            }
        }
    }
    set last [expr {$x + $tap_gap}]
    set width [expr {ceil(($last + $tap_width + $right_gap) / $template::column - 1e-9) * $template::column}]
    set width [template::snap $width]
    lappend taps [list [expr {$width - $right_gap - $tap_width / 2.0}] VGND 0]

    # DIFFUSION AND GATES
    # Bottom-gated devices sit at the bottom of the room between the zones,
    # top-gated ones at its top, so that their fingers stay short.
    set stripes {}
    dict for {device spec} $devices {
        set sizes [dict get $plan devices $device]
        set place [dict get $placed $device]
        set finger [dict get $sizes W]
        set length [dict get $sizes L]
        if {[dict get $spec zone] eq "bottom"} {
            set d_low $low
            set d_high [expr {$low + $finger}]
        } else {
            set d_low [expr {$high - $finger}]
            set d_high $high
        }
        layout::rect [dict get $spec diff] [dict get $place left] $d_low [dict get $place right] $d_high
        lassign [dict get $spec bar] bar_near bar_far
        if {[dict get $spec zone] eq "bottom"} {
            set bar [list $bar_near $bar_far]
        } else {
            set bar [list [expr {$height - $bar_far}] [expr {$height - $bar_near}]]
        }
        set half [expr {$length / 2.0}]
        set gates [dict get $place gates]
        layout::rect poly [expr {[lindex $gates 0] - max($half, 0.135)}] [lindex $bar 0] \
            [expr {[lindex $gates end] + max($half, 0.135)}] [lindex $bar 1]
        foreach gate $gates {
            layout::rect [dict get $spec type] [expr {$gate - $half}] $d_low [expr {$gate + $half}] $d_high
            if {[dict get $spec zone] eq "bottom"} {
                layout::rect poly [expr {$gate - $half}] [lindex $bar 0] [expr {$gate + $half}] $d_low
                layout::rect poly [expr {$gate - $half}] $d_high [expr {$gate + $half}] [expr {$d_high + 0.13}]
            } else {
                layout::rect poly [expr {$gate - $half}] [expr {$d_low - 0.13}] [expr {$gate + $half}] $d_low
                layout::rect poly [expr {$gate - $half}] $d_high [expr {$gate + $half}] [lindex $bar 1]
            }
        }
        foreach gate $gates {
            layout::poly_contact $gate [list [expr {[lindex $bar 0] + $layout::pad_end}] \
                [expr {[lindex $bar 1] - $layout::pad_end}]] [dict get $spec gate]
        }
        foreach stripe [dict get $place stripes] {
            lassign $stripe x net
            layout::rect [dict get $spec contact] [expr {$x - $half_cut}] [expr {$d_low + 0.06}] \
                [expr {$x + $half_cut}] [expr {$d_high - 0.06}]
            lappend stripes [list $x $net $device]
        }
        dict set placed $device gate_span [list [expr {[lindex $gates 0] - $half_cut}] \
            [expr {[lindex $gates end] + $half_cut}]]
    }

    # WELLS AND TAPS
    # The VBP tap is the well's pin and takes no straps. Every other tap is
    # a stripe of its net.
    foreach well $wells {
        lassign $well net left right
        layout::rect nwell $left 0 $right $height
    }
    set risers {}
    foreach tap $taps {
        lassign $tap x net rises
        set well [expr {$net ne "VGND"}]
        layout::rect [expr {$well ? "nsd" : "psd"}] [expr {$x - $tap_width / 2.0}] $low [expr {$x + $tap_width / 2.0}] $high
        layout::rect [expr {$well ? "nsc" : "psc"}] [expr {$x - $half_cut}] [expr {$low + 0.12}] [expr {$x + $half_cut}] [expr {$high - 0.12}]
        if {$net eq "VBP"} {
            set vbp_tap $x
            layout::rect li [expr {$x - $half_cut}] $li_low [expr {$x + $half_cut}] $li_high VBP
            continue
        }
        lappend stripes [list $x $net tap]
        if {$rises} {
            lappend risers [list $x $net]
        }
    }

    # TIES
    # A top-zone li bar joins the gate pads of its net. Stripes of that net
    # rise into it from the devices named, and from the taps marked rise.
    set ties [dict create]
    dict for {net tie} [dict get $kind ties] {
        lassign $tie near far
        set bar [list [expr {$height - $far}] [expr {$height - $near}]]
        set edges {}
        foreach device [lrange $tie 2 end] {
            foreach stripe [dict get $placed $device stripes] {
                if {[lindex $stripe 1] eq $net} {
                    lappend risers [list [lindex $stripe 0] $net]
                }
            }
        }
        dict for {device spec} $devices {
            if {[dict get $spec gate] eq $net && [dict get $spec zone] eq "top"} {
                lappend edges {*}[dict get $placed $device gate_span]
            }
        }
        foreach riser $risers {
            lassign $riser x riser_net
            if {$riser_net eq $net} {
                lappend edges [expr {$x - $half_cut}] [expr {$x + $half_cut}]
            }
        }
        dict set ties $net [list [tcl::mathfunc::min {*}$edges] [tcl::mathfunc::max {*}$edges] {*}$bar]
    }

    # STRIPES
    set rows [rows $bits]
    set rails [rails $bits]
    set ends [dict create]
    foreach stripe $stripes {
        lassign $stripe x net device
        set top $li_high
        if {[list $x $net] in $risers} {
            set top [lindex [dict get $ties $net] 3]
        }
        layout::rect li [expr {$x - $half_cut}] $li_low [expr {$x + $half_cut}] $top $net
        dict lappend ends $net $x
        foreach row $rows {
            strap $row $x $net $li_low $li_high
        }
    }

    # GATE TRACKS AND TIES
    set right_of [dict create]
    dict for {device spec} $devices {
        dict set right_of [dict get $spec gate] [lindex [dict get $placed $device gate_span] 1]
    }
    dict for {net pin} [dict get $kind pins] {
        lassign [pin_span $pin $height] y1 y2
        layout::rect li 0 $y1 [dict get $right_of $net] $y2 $net
    }
    dict for {net tie} $ties {
        lassign $tie x1 x2 y1 y2
        layout::rect li $x1 $y1 $x2 $y2 $net
    }

    # INNER NET TRACKS
    foreach {net offset} $inner_tracks {
        if {![dict exists $ends $net]} continue
        set from [expr {[tcl::mathfunc::min {*}[dict get $ends $net]] - 0.16}]
        set to [expr {[tcl::mathfunc::max {*}[dict get $ends $net]] + 0.16}]
        foreach row $rows {
            set y [dict get $row $net]
            layout::rect met2 $from [expr {$y - 0.24}] $to [expr {$y + 0.24}] $net
        }
    }

    # RAILS AND STRAPS
    set rail [expr {$template::rail_width / 2.0}]
    foreach item $rails {
        lassign $item net y
        layout::rect met1 0 [expr {$y - $rail}] $width [expr {$y + $rail}] $net
    }
    set strap [expr {$template::vnb_width / 2.0}]
    foreach row $rows {
        set y [dict get $row VGND]
        layout::rect met2 0 [expr {$y - $strap}] $width [expr {$y + $strap}] VGND
    }

    set violations [layout::conflicts {} $layout::shapes]
    if {[llength $violations]} {
        error "[dict get $plan name]: shapes of different nets too close: [lindex $violations 0]"
    }

    # PINS AND LABELS
    set ports [dict create]
    foreach port [dict get $plan ports] {
        dict set ports $port [expr {[dict size $ports] + 1}]
    }
    foreach item $rails {
        lassign $item net y
        set class [expr {$net eq "VPWR" ? "power" : "ground"}]
        layout::label $net met1 0 [expr {$y - $rail}] $width [expr {$y + $rail}] \
            [list [dict get $ports $net] inout $class]
    }
    foreach row $rows {
        set y [dict get $row VGND]
        layout::label VGND met2 0 [expr {$y - $strap}] $width [expr {$y + $strap}] \
            [list [dict get $ports VGND] inout ground]
    }
    layout::label VBP li [expr {$vbp_tap - $half_cut}] $li_low [expr {$vbp_tap + $half_cut}] $li_high \
        [list [dict get $ports VBP] inout power]
    dict for {net pin} [dict get $kind pins] {
        lassign [pin_span $pin $height] y1 y2
        layout::label $net li 0 $y1 0.17 $y2 [list [dict get $ports $net] input signal]
    }
    if {[dict exists $ties VMID]} {
        lassign [dict get $ties VMID] x1 x2 y1 y2
        layout::label VMID li $x1 $y1 [expr {$x1 + 0.17}] $y2
    }
    if {[dict exists $ends MID]} {
        set y [dict get [lindex $rows 0] MID]
        set x [tcl::mathfunc::min {*}[dict get $ends MID]]
        layout::label MID met2 [expr {$x - 0.13}] [expr {$y - 0.24}] [expr {$x + 0.13}] [expr {$y + 0.24}]
    }

    return [dict create width $width height $height shapes $layout::shapes labels $layout::labels]
}

# Heights of a gate track, from its zone's edge
proc footer::pin_span {pin height} {
    lassign $pin zone near far
    if {$zone eq "bottom"} {
        return [list $near $far]
    }
    return [list [expr {$height - $far}] [expr {$height - $near}]]
}

# The met1 strap of one stripe in one row: onto the VGND_V rail, or clear
# of both rails with a via onto the row's VGND strap or VMID track
proc footer::strap {row x net li_low li_high} {
    variable row_clear
    set half_cut [expr {$layout::cut / 2.0}]
    set vgnd_v [dict get $row vgnd_v]
    set vpwr [dict get $row vpwr]
    set sign [expr {$vpwr > $vgnd_v ? 1 : -1}]
    set far [expr {$vpwr - $sign * $row_clear}]
    if {$net eq "VGND_V"} {
        set near $vgnd_v
    } else {
        set near [expr {$vgnd_v + $sign * $row_clear}]
    }
    set strap_low [expr {min($near, $far)}]
    set strap_high [expr {max($near, $far)}]

    # mcons wherever the strap lies over the stripe's li. Under a shared
    # VGND_V rail they stop short of its centre, clear of the next row's.
    set cut_low [expr {max($strap_low + 0.06, $li_low)}]
    set cut_high [expr {min($strap_high - 0.06, $li_high)}]
    if {$net eq "VGND_V"} {
        if {$sign > 0} {
            set cut_low [expr {max($cut_low, $vgnd_v + 0.1)}]
        } else {
            set cut_high [expr {min($cut_high, $vgnd_v - 0.1)}]
        }
    }
    if {$cut_high - $cut_low < $layout::cut - 1e-9} {
        return
    }
    layout::rect mcon [expr {$x - $half_cut}] $cut_low [expr {$x + $half_cut}] $cut_high
    layout::rect met1 [expr {$x - $half_cut - 0.03}] $strap_low [expr {$x + $half_cut + 0.03}] $strap_high $net
    if {$net ne "VGND_V"} {
        set y [dict get $row $net]
        layout::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        layout::rect met1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}] $net
    }
}
