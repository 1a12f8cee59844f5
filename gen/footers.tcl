source [file join [file dirname [file normalize [info script]]] cells.tcl]

namespace eval footers {
    # Each kind: its schematic template, its ports in the template's order,
    # its fields, and its devices as
    # name, width and length, in um, over the fields and the multiple
    variable kinds {
        trimode {
            template sw_trimode
            ports {VGND_V VGND VPWR VBP SLEEP_N WAIT_N BYPASS}
            required {kind w_switch wait_multiple w_c1 l_c1 w_bypass bits}
            devices {
                N1 {w_switch} {l_sleep}
                N2 {w_switch} {l_diode}
                C1 {w_c1} {l_c1}
                P1 {wait 1.0} {l_wait}
                N3 {w_bypass} {l_bypass}
            }
        }
        ulp {
            template sw_ulp
            ports {VGND_V VGND VPWR VBP SLEEP_N WAIT1_N WAIT2_N BYPASS}
            required {kind w_switch w_diode wait_multiple w_c1 l_c1 w_bypass bits}
            devices {
                N1 {w_switch} {l_sleep}
                P2 {w_diode} {l_diode_p}
                N2 {w_diode} {l_diode}
                C1 {w_c1} {l_c1}
                P1 {wait 0.5} {l_wait}
                P3 {wait 0.5} {l_wait}
                N3 {w_bypass} {l_bypass}
            }
        }
    }
    variable widths {w_switch w_diode w_c1 l_c1 w_bypass}
    variable multiples {1 3 6 9 13 15}   ;# wait multiples of the ground-bounce paper's sweeps

    # FIXED DEVICE LENGTHS
    variable l_sleep   0.5
    variable l_diode   0.15
    variable l_diode_p 0.35              ;# least length of a pfet_01v8_lvt
    variable l_wait    0.15
    variable l_bypass  0.15

    # Diffusion stays this far from the column's top and bottom edges, where
    # the gate bars and their li tracks run
    variable zone 1.2
}

# Checks one footer parameter set and returns its plan, or an error naming
# the cell and the field
proc footers::plan {name params} {
    variable kinds
    variable widths
    variable multiples
    variable zone

    if {![dict exists $params kind]} {
        error "$name: missing field 'kind'"
    }
    set kind [dict get $params kind]
    if {![dict exists $kinds $kind]} {
        error "$name: unknown kind '$kind' (field 'kind' takes [join [dict keys $kinds] {, }])"
    }
    set required [dict get $kinds $kind required]
    foreach field [dict keys $params] {
        if {$field ni $required} {
            error "$name: unknown field '$field'"
        }
    }
    foreach field $required {
        if {![dict exists $params $field]} {
            error "$name: missing field '$field'"
        }
    }
    foreach field $widths {
        if {$field ni $required} continue
        set value [dict get $params $field]
        if {![string is double -strict $value] || $value <= 0} {
            error "$name: field '$field' is not a positive width: '$value'"
        }
    }
    set multiple [dict get $params wait_multiple]
    if {$multiple ni $multiples} {
        error "$name: field 'wait_multiple' takes [join $multiples {, }], not '$multiple'"
    }
    set bits [dict get $params bits]
    if {![string is integer -strict $bits] || $bits < 1} {
        error "$name: field 'bits' is not a whole number of at least 1: '$bits'"
    }
    set template [dict get $kinds $kind template]
    if {$name ne "${template}_m$multiple"} {
        error "$name: name does not match kind and wait multiple (expected ${template}_m$multiple)"
    }

    set height [expr {$bits * $template::pitch}]
    set room [expr {$height - 2 * $zone}]
    set plan [dict create name $name kind $kind template $template bits $bits \
        ports [dict get $kinds $kind ports] \
        height $height diffusion [list $zone [expr {$height - $zone}]]]
    foreach {device width length} [dict get $kinds $kind devices] {
        if {[lindex $width 0] eq "wait"} {
            set width [expr {$multiple * [lindex $width 1]}]
        } else {
            set width [dict get $params $width]
        }
        if {[dict exists $params $length]} {
            set length [dict get $params $length]
        } else {
            set length [set footers::$length]
        }
        dict set plan devices $device [fingers $name $device $width $length $room]
    }
    return $plan
}

# Fingers of one device, each as tall as the column allows
proc footers::fingers {name device width length room} {
    set least $template::least_width
    if {$width < $least - 1e-9} {
        error "$name: $device is $width um wide, under the least width $least um"
    }
    if {$length < 0.15 - 1e-9} {
        error "$name: $device is $length um long, under the least length 0.15 um"
    }
    if {$room < $least} {
        error "$name: the column has no room for a $least um finger"
    }
    set count [expr {int(ceil(double($width) / $room - 1e-9))}]
    set finger [template::snap [expr {double($width) / $count}]]
    if {abs($finger * $count - $width) > 0.01 * $width} {
        error "$name: $device cannot be drawn as $count fingers within 1 % of $width um"
    }
    return [dict create W $finger L [template::snap $length] m $count]
}

# Every wait multiple of one library line, each a cell of its own
proc footers::variants {name params} {
    variable multiples
    plan $name $params
    set template [dict get $footers::kinds [dict get $params kind] template]
    set variants [dict create]
    foreach multiple $multiples {
        dict set variants ${template}_m$multiple [dict replace $params wait_multiple $multiple]
    }
    return $variants
}

# Every footer cell that the library's footer lines make
proc footers::all {lines} {
    set all [dict create]
    dict for {name params} $lines {
        set all [dict merge $all [variants $name $params]]
    }
    return $all
}

# Instance sizes for the schematic template
proc footers::devices {plan} {
    return [dict get $plan devices]
}
