source [file join [file dirname [file normalize [info script]]] draw.tcl]

# A footer column is drawn as vertical device stripes, as tall as the
# column allows, between one gate zone at the bottom edge and one at the
# top. Each source or drain stripe runs on li over the full height between
# the zones, and in every bit row it takes a met1 strap: onto the VGND_V
# rail, a via onto the row's VGND strap, or a via onto the row's VMID track.
namespace eval footer {
    # DEVICES, LEFT TO RIGHT
    # Each device: its Magic type, diffusion, the net of even and of odd
    # stripes, its gate net, and the zone of its gate bar
    variable devices {
        P1 {type pmoshvt diff pdiff contact pdc even VGND odd VGND_V gate WAIT_N zone top}
        C1 {type nmos    diff ndiff contact ndc even VGND odd VGND   gate VMID   zone top}
        N2 {type nmoslvt diff ndiff contact ndc even VGND odd VMID   gate VMID   zone top}
        N3 {type nmos    diff ndiff contact ndc even VGND odd VMID   gate BYPASS zone bottom}
        N1 {type nmos    diff ndiff contact ndc even VGND_V odd VMID gate SLEEP_N zone bottom}
    }

    # GATE ZONES
    # li tracks and poly bars, as heights from the zone's own edge. The
    # VMID bar is as tall as the gate pads that it joins, so that no notch
    # is left between a pad and a drain stripe.
    variable tracks {SLEEP_N {0.17 0.34} BYPASS {0.52 0.69} WAIT_N {0.17 0.34} VMID {0.52 0.85}}
    variable bars   {N1 {0.17 0.50} N3 {0.52 0.85} P1 {0.17 0.50} N2 {0.52 0.85} C1 {0.52 0.85}}

    # SPACINGS ALONG THE COLUMN
    variable edge_tap   0.30    ;# n-tap from the left edge, inside the well
    variable tap_width  0.27
    variable well_over  0.20    ;# n-well past the wait pfet's diffusion
    variable tap_gap    0.40    ;# taps from wells and diffusions
    variable device_gap 0.80
    variable right_gap  0.23    ;# p-tap from the right edge, clear of the next cell's well
    variable row_clear  0.38    ;# met1 from a rail's centre
    variable vmid_track 1.32    ;# VMID met2 track from the row's VGND_V edge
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
        lappend rows [dict create bottom $bottom top $top vgnd_v $vgnd_v vpwr $vpwr \
            vnb [expr {$vgnd_v + $sign * $template::vnb_centre}] \
            vmid [expr {$vgnd_v + $sign * $footer::vmid_track}]]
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
    variable devices
    variable tracks
    variable bars
    foreach name {edge_tap tap_width well_over tap_gap device_gap right_gap row_clear} {
        variable $name
    }
    set layout::shapes {}
    set layout::labels {}
    set height [dict get $plan height]
    set bits [dict get $plan bits]
    lassign [dict get $plan diffusion] low high
    set half_cut [expr {$layout::cut / 2.0}]
    set li_low [expr {$low - $layout::li_end}]
    set li_high [expr {$high + $layout::li_end}]

    # PLACEMENT
    set ntap [expr {$edge_tap + $tap_width / 2.0}]
    set x [expr {$edge_tap + $tap_width + $tap_gap}]
    set placed [dict create]
    foreach {device spec} $devices {
        set sizes [dict get $plan devices $device]
        dict set placed $device [place $spec $sizes $x]
        set x [expr {[dict get $placed $device right] + $device_gap}]
        if {$device eq "P1"} {
            set well_right [template::snap [expr {[dict get $placed P1 right] + $well_over}]]
            set ptap_left [expr {$well_right + $tap_gap}]
            set x [expr {$ptap_left + $tap_width + $tap_gap}]
        }
    }
    set ptaps [list [expr {$ptap_left + $tap_width / 2.0}]]
    set last [expr {[dict get $placed N1 right] + $tap_gap}]
    set width [expr {ceil(($last + $tap_width + $right_gap) / $template::column - 1e-9) * $template::column}]
    set width [template::snap $width]
    lappend ptaps [expr {$width - $right_gap - $tap_width / 2.0}]

    # DIFFUSION AND GATES
    # Bottom-gated devices sit at the bottom of the room between the zones,
    # top-gated ones at its top, so that their fingers stay short.
    set stripes {}
    foreach {device spec} $devices {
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
        lassign [dict get $bars $device] bar_near bar_far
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

    # TAPS
    layout::rect nwell 0 0 $well_right $height
    layout::rect nsd [expr {$ntap - $tap_width / 2.0}] $low [expr {$ntap + $tap_width / 2.0}] $high
    layout::rect nsc [expr {$ntap - $half_cut}] [expr {$low + 0.12}] [expr {$ntap + $half_cut}] [expr {$high - 0.12}]
    layout::rect li [expr {$ntap - $half_cut}] $li_low [expr {$ntap + $half_cut}] $li_high VBP
    foreach x $ptaps {
        layout::rect psd [expr {$x - $tap_width / 2.0}] $low [expr {$x + $tap_width / 2.0}] $high
        layout::rect psc [expr {$x - $half_cut}] [expr {$low + 0.12}] [expr {$x + $half_cut}] [expr {$high - 0.12}]
        lappend stripes [list $x VGND tap]
    }

    # STRIPES
    # N2's drain stripes rise past the zone's edge into the VMID bar, which
    # ties the diode's gate to its drain.
    set vmid_bar [list [expr {$height - [lindex [dict get $tracks VMID] 1]}] \
        [expr {$height - [lindex [dict get $tracks VMID] 0]}]]
    set rows [rows $bits]
    set rails [rails $bits]
    set vmid_ends {}
    foreach stripe $stripes {
        lassign $stripe x net device
        set top $li_high
        if {$device eq "N2" && $net eq "VMID"} {
            set top [lindex $vmid_bar 1]
        }
        layout::rect li [expr {$x - $half_cut}] $li_low [expr {$x + $half_cut}] $top $net
        if {$net eq "VMID"} {
            lappend vmid_ends $x
        }
        foreach row $rows {
            strap $row $x $net $li_low $li_high
        }
    }

    # GATE TRACKS AND THE VMID BAR
    set right_of [dict create]
    foreach {device spec} $devices {
        dict set right_of [dict get $spec gate] [lindex [dict get $placed $device gate_span] 1]
    }
    foreach net {SLEEP_N BYPASS} {
        lassign [dict get $tracks $net] y1 y2
        layout::rect li 0 $y1 [dict get $right_of $net] $y2 $net
    }
    lassign [dict get $tracks WAIT_N] y1 y2
    layout::rect li 0 [expr {$height - $y2}] [dict get $right_of WAIT_N] [expr {$height - $y1}] WAIT_N
    set vmid_left [lindex [dict get $placed C1 gate_span] 0]
    set n2_drains [lmap stripe [dict get $placed N2 stripes] {
        expr {[lindex $stripe 1] eq "VMID" ? [lindex $stripe 0] + $half_cut : [continue]}
    }]
    set vmid_right [tcl::mathfunc::max [lindex [dict get $placed N2 gate_span] 1] {*}$n2_drains]
    layout::rect li $vmid_left [lindex $vmid_bar 0] $vmid_right [lindex $vmid_bar 1] VMID

    # VMID TRACKS
    set vmid_from [expr {[tcl::mathfunc::min {*}$vmid_ends] - 0.16}]
    set vmid_to [expr {[tcl::mathfunc::max {*}$vmid_ends] + 0.16}]
    foreach row $rows {
        set y [dict get $row vmid]
        layout::rect met2 $vmid_from [expr {$y - 0.24}] $vmid_to [expr {$y + 0.24}] VMID
    }

    # RAILS AND STRAPS
    set rail [expr {$template::rail_width / 2.0}]
    foreach item $rails {
        lassign $item net y
        layout::rect met1 0 [expr {$y - $rail}] $width [expr {$y + $rail}] $net
    }
    set strap [expr {$template::vnb_width / 2.0}]
    foreach row $rows {
        set y [dict get $row vnb]
        layout::rect met2 0 [expr {$y - $strap}] $width [expr {$y + $strap}] VGND
    }

    set violations [layout::conflicts {} $layout::shapes]
    if {[llength $violations]} {
        error "[dict get $plan name]: shapes of different nets too close: [lindex $violations 0]"
    }

    # PINS AND LABELS
    set ports {VGND_V 1 VGND 2 VPWR 3 VBP 4 SLEEP_N 5 WAIT_N 6 BYPASS 7}
    foreach item $rails {
        lassign $item net y
        set class [expr {$net eq "VPWR" ? "power" : "ground"}]
        layout::label $net met1 0 [expr {$y - $rail}] $width [expr {$y + $rail}] \
            [list [dict get $ports $net] inout $class]
    }
    foreach row $rows {
        set y [dict get $row vnb]
        layout::label VGND met2 0 [expr {$y - $strap}] $width [expr {$y + $strap}] \
            [list [dict get $ports VGND] inout ground]
    }
    layout::label VBP li [expr {$ntap - $half_cut}] $li_low [expr {$ntap + $half_cut}] $li_high \
        [list [dict get $ports VBP] inout power]
    foreach net {SLEEP_N BYPASS} {
        lassign [dict get $tracks $net] y1 y2
        layout::label $net li 0 $y1 0.17 $y2 [list [dict get $ports $net] input signal]
    }
    lassign [dict get $tracks WAIT_N] y1 y2
    layout::label WAIT_N li 0 [expr {$height - $y2}] 0.17 [expr {$height - $y1}] \
        [list [dict get $ports WAIT_N] input signal]
    layout::label VMID li $vmid_left [lindex $vmid_bar 0] [expr {$vmid_left + 0.17}] [lindex $vmid_bar 1]

    return [dict create width $width height $height shapes $layout::shapes labels $layout::labels]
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
    set via [dict create VGND vnb VMID vmid]
    if {[dict exists $via $net]} {
        set y [dict get $row [dict get $via $net]]
        layout::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        layout::rect met1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}] $net
    }
}
