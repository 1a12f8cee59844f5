#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen generate.tcl]
source [file join $root gen footers.tcl]
source [file join $root gen libread.tcl]
source [file join $root benches switch.tcl]
source [file join $root char deck.tcl]
source [file join $root char corners.tcl]

namespace eval datasheet {
    variable corners {tt_025C_1v80 ss_100C_1v60}
    variable typical tt_025C_1v80
    variable clock CLK

    # Kit cell of equal function and the kit pin that stands for each of our
    # outputs and inputs. A pin marked "!" stands for the kit pin's
    # complement: the rise of Y_N is the fall of X, and the rise of A_N the
    # fall of A.
    variable kit_cells {
        and2 {stem sky130_fd_sc_hd__and2 outputs {Y X} inputs {A A B B}}
        ao21 {stem sky130_fd_sc_hd__a21o outputs {Y X} inputs {A1 A1 A2 A2 B1 B1}}
        maj3 {stem sky130_fd_sc_hd__maj3 outputs {Y X} inputs {A A B B C C}}
        xor3 {stem sky130_fd_sc_hd__xor3 outputs {Y X Y_N !X} inputs {A A A_N !A B B B_N !B C C C_N !C}}
    }
    variable kit_folder {libs.ref sky130_fd_sc_hd lib}

    variable supply_names {
        primary_power  "primary power"
        primary_ground "primary ground"
        pwell          "p-well bias"
        nwell          "n-well bias"
    }
}

# NUMBERS
# Four significant digits in fixed notation
proc datasheet::figure {value} {
    if {$value == 0} {
        return 0
    }
    set places [expr {3 - int(floor(log10(abs($value))))}]
    if {$places < 0} {
        set places 0
    }
    return [format %.${places}f $value]
}

proc datasheet::trim {number} {
    if {[string first . $number] >= 0} {
        set number [string trimright [string trimright $number 0] .]
    }
    return $number
}

# SOURCES
proc datasheet::our_liberty {lib corner} {
    return [file join $lib diode_domino__$corner.lib]
}

proc datasheet::kit_liberty {corner} {
    variable kit_folder
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    return [file join $::env(PDK_ROOT) sky130A {*}$kit_folder sky130_fd_sc_hd__$corner.lib]
}

# A Liberty read in other units than ns, pF, nW and V would be scaled wrongly
proc datasheet::check_units {path corner} {
    set units [libread::units $path]
    set load [dict get $units capacitive_load_unit]
    if {[string tolower [dict get $units time_unit]] ne "1ns"
            || [string tolower [dict get $units leakage_power_unit]] ne "1nw"
            || [string tolower [dict get $units voltage_unit]] ne "1v"
            || ![libread::is_number [lindex $load 0]] || [lindex $load 0] != 1
            || [string tolower [lindex $load 1]] ne "pf"} {
        error "$path: units are not 1ns, 1pf, 1nW and 1V"
    }
    set conditions [libread::operating_conditions $path]
    if {[dict get $conditions name] ne $corner} {
        error "$path: operating conditions are [dict get $conditions name], not $corner"
    }
    return $conditions
}

proc datasheet::lef_size {path name} {
    if {![file isfile $path]} {
        error "no LEF abstract $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    if {![regexp "MACRO\\s+$name\\s" $text]} {
        error "$path: no MACRO $name"
    }
    return [generate::check_size $path]
}

# FIGURES
# Rows of the comparison table as {arc figure ours kit}, where ours and kit
# say where the value comes from and are empty for an arc the cell lacks.
# A source is {kind pin table output sense}. A dual-rail input never falls
# in evaluate, and the rise of its other rail stands for the kit's falling
# input, so such a cell has no rows for falling data inputs.
proc datasheet::rows {inputs arcs kit dual} {
    variable clock
    set outputs [dict keys $arcs]
    set kit_outputs [dict get $kit outputs]
    set kit_inputs [dict get $kit inputs]
    set rows {}
    foreach quantities {{delay transition} energy} {
        foreach edge {rise fall} {
            foreach output $outputs {
                set shown [expr {[llength $outputs] > 1 ? $output : "output"}]
                lassign [kit_pin [dict get $kit_outputs $output]] kit_output output_inverted
                foreach input [concat $clock $inputs] {
                    if {$dual && $input ne $clock && $edge eq "fall"} continue
                    set arc "$input $edge, $shown $edge"
                    if {$input eq $clock} {
                        append arc [expr {$edge eq "rise" ? " (evaluate)" : " (precharge)"}]
                    }
                    set kit_edge $edge
                    set sense positive_unate
                    if {$input ne $clock} {
                        lassign [kit_pin [dict get $kit_inputs $input]] kit_input input_inverted
                        if {$output_inverted} {
                            set kit_edge [expr {$edge eq "rise" ? "fall" : "rise"}]
                        }
                        if {$input_inverted != $output_inverted} {
                            set sense negative_unate
                        }
                    }
                    foreach quantity $quantities {
                        switch -- $quantity {
                            delay      { set table cell_$edge;         set kit_table cell_$kit_edge;         set kind timing; set label "delay (ps)" }
                            transition { set table ${edge}_transition; set kit_table ${kit_edge}_transition; set kind timing; set label "transition (ps)" }
                            energy     { set table ${edge}_power;      set kit_table ${kit_edge}_power;      set kind power;  set label "energy (fJ)" }
                        }
                        set ours {}
                        if {$input eq $clock || ($edge eq "rise" && $input in [dict get $arcs $output])} {
                            set ours [list $kind $input $table $output]
                        }
                        set kit_source {}
                        if {$input ne $clock} {
                            set kit_source [list $kind $kit_input $kit_table $kit_output $sense]
                        }
                        lappend rows [list $arc $label $ours $kit_source]
                    }
                }
            }
        }
    }
    lappend rows [list cell leakage {leakage} {leakage}]
    foreach input [concat $inputs $clock] {
        set kit_source {}
        if {$input ne $clock} {
            set kit_source [list capacitance [lindex [kit_pin [dict get $kit_inputs $input]] 0]]
        }
        lappend rows [list "pin $input" "capacitance (fF)" [list capacitance $input] $kit_source]
    }
    return $rows
}

# A kit pin as {name inverted}
proc datasheet::kit_pin {text} {
    if {[string index $text 0] eq "!"} {
        return [list [string range $text 1 end] 1]
    }
    return [list $text 0]
}

# Timing table of a kit arc, chosen by its sense, because the kit's xor3
# gives a positive and a negative unate group for each related pin
proc datasheet::kit_timing {path cell pin related name sense} {
    set where "cell $cell pin $pin $sense timing from $related"
    set groups {}
    foreach group [libread::children [libread::pin $path $cell $pin] timing] {
        set attributes [dict get $group attributes]
        if {![dict exists $attributes related_pin] || $related ni [dict get $attributes related_pin]} continue
        if {[dict exists $attributes timing_sense] && [dict get $attributes timing_sense] ne $sense} continue
        lappend groups $group
    }
    if {[llength $groups] != 1} {
        error "$path: $where: [llength $groups] timing groups"
    }
    set tables [libread::children [lindex $groups 0] $name]
    if {[llength $tables] != 1} {
        error "$path: $where has [llength $tables] $name tables"
    }
    return [libread::table $path "$where $name" [lindex $tables 0]]
}

# One value as {value grid}, in Liberty units
proc datasheet::value {path cell source} {
    set slew $libread::quote_slew
    set load $libread::quote_load
    lassign $source kind pin table output sense
    switch -- $kind {
        timing {
            if {$sense eq ""} {
                set found [libread::timing_table $path $cell $output $pin $table]
            } else {
                set found [kit_timing $path $cell $output $pin $table $sense]
            }
            set point [libread::point $found $slew $load]
            return [list [dict get $point value] [dict get $point grid]]
        }
        power {
            set point [libread::point [libread::power_table $path $cell $output $pin $table] $slew $load]
            return [list [dict get $point value] [dict get $point grid]]
        }
        leakage {
            return [list [libread::cell_leakage $path $cell] 1]
        }
        capacitance {
            return [list [libread::capacitance $path $cell $pin] 1]
        }
    }
    error "unknown figure source $source"
}

# A setup_rising or hold_falling check of an input's fall against CLK, in
# Liberty units, at the slew and load of the timing table
proc datasheet::input_constraint {path cell pin type} {
    variable clock
    set table [libread::timing_table $path $cell $pin $clock fall_constraint $type]
    return [dict get [libread::point $table $libread::quote_slew $libread::quote_load] value]
}

# SDC line for one instance. It moves the hold check of paths launched by
# the rising clock edge to the clock fall that ends their evaluate phase.
# Paths launched by the fall keep their own check.
proc datasheet::hold_line {inputs clock instance} {
    set pins [lmap input $inputs {string cat $instance / $input}]
    return "set_multicycle_path -hold -end -1 -rise_from \[get_clocks $clock\] -to \[get_pins {[join $pins { }]}\]"
}

# Picture of the top cell of the GDS, through KLayout
proc datasheet::picture {gds png} {
    if {![file isfile $gds]} {
        error "no GDS $gds"
    }
    if {[auto_execok klayout] eq ""} {
        error "klayout is not on PATH"
    }
    set script [file join $::root gen render.py]
    if {[catch {exec klayout -zz -r $script -rd gds=$gds -rd png=$png 2>@1} message]} {
        error "render of $gds failed: $message"
    }
    if {![file isfile $png]} {
        error "render of $gds wrote no $png"
    }
}

# PAGE
proc datasheet::page {name params build lib} {
    variable corners
    variable typical
    set slew $libread::quote_slew
    set load $libread::quote_load
    variable clock
    variable kit_cells
    variable kit_folder
    variable supply_names

    set plan [cells::plan $name $params]
    set function [dict get $params function]
    set definition [cells::definition $function]
    set inputs [dict get $definition inputs]
    set outputs [dict keys [dict get $definition outputs]]
    set rails [dict get $definition rails]
    if {![dict exists $kit_cells $function]} {
        error "no kit cell to compare with for function $function"
    }
    set kit [dict get $kit_cells $function]
    set kit_cell [dict get $kit stem]_[dict get $cells::drives [dict get $params drive]]

    # SOURCES AND CONDITIONS
    foreach corner $corners {
        set ours($corner) [our_liberty $lib $corner]
        set theirs($corner) [kit_liberty $corner]
        set conditions($corner) [check_units $ours($corner) $corner]
        check_units $theirs($corner) $corner
    }
    set typical_lib $ours($typical)

    # PINS
    set pins [libread::pins $typical_lib $name]
    set expected [lsort [concat $inputs $clock $outputs]]
    if {[lsort $pins] ne $expected} {
        error "$typical_lib: pins [lsort $pins] are not [join $expected { }]"
    }
    set liberty_functions [lmap output $outputs {
        string cat "$output = " [libread::pin_attribute $typical_lib $name $output function]
    }]
    set pin_rows {}
    foreach pin [concat $inputs $clock $outputs] {
        set direction [libread::direction $typical_lib $name $pin]
        set pair [lsearch -inline -index 1 $rails $pin]
        if {$pin eq $clock} {
            set description "clock, precharge while low and evaluate while high"
        } elseif {$pin in $outputs} {
            set description "output, rises in evaluate and falls in precharge"
        } elseif {[lsearch -index 0 $rails $pin] >= 0} {
            set description "data input, true rail of $pin"
        } elseif {$pair ne ""} {
            set description "data input, complement rail of [lindex $pair 0]"
        } else {
            set description "data input of the evaluate stack"
        }
        if {$direction eq "output"} {
            set capacitance n/a
        } else {
            set capacitance [figure [expr {1000 * [libread::capacitance $typical_lib $name $pin]}]]
        }
        lappend pin_rows "| $pin | $direction | $description | $capacitance |"
    }
    set supplies {}
    foreach {supply type} [libread::supply_pins $typical_lib $name] {
        if {![dict exists $supply_names $type]} {
            error "$typical_lib: supply $supply has an unknown pg_type $type"
        }
        lappend supplies "$supply ([dict get $supply_names $type])"
    }
    if {![llength $supplies]} {
        error "$typical_lib: cell $name has no supply pins"
    }

    # SIZE
    lassign [lef_size [file join $build lef $name.lef] $name] width height
    set area [expr {$width * $height}]
    set kit_area [libread::area $theirs($typical) $kit_cell]

    # COMPARISON TABLE
    set table_rows {}
    foreach corner $corners {
        set interpolated(ours,$corner) 0
        set interpolated(kit,$corner) 0
    }
    set arcs [deck::arcs $definition]
    foreach row [rows $inputs $arcs $kit [expr {[llength $rails] > 0}]] {
        lassign $row arc label our_source kit_source
        set cells {}
        foreach corner $corners {
            foreach side {ours kit} source [list $our_source $kit_source] \
                    path [list $ours($corner) $theirs($corner)] \
                    cell [list $name $kit_cell] {
                if {![llength $source]} {
                    lappend cells [expr {$label eq "capacitance (fF)" ? "no pin" : "no arc"}]
                    continue
                }
                lassign [value $path $cell $source] number grid
                if {!$grid} {
                    set interpolated($side,$corner) 1
                }
                lappend cells $number
            }
        }
        lappend table_rows [list $arc $label $cells]
    }

    # Leakage is shown in pW unless a figure of the row reaches 1 nW
    set lines {}
    foreach row $table_rows {
        lassign $row arc label cells
        set scale 1000
        if {$label eq "leakage"} {
            set largest 0
            foreach number $cells {
                if {[string is double -strict $number] && abs($number) > $largest} {
                    set largest [expr {abs($number)}]
                }
            }
            set label [expr {$largest >= 1 ? "leakage (nW)" : "leakage (pW)"}]
            set scale [expr {$largest >= 1 ? 1 : 1000}]
        }
        set shown {}
        foreach number $cells {
            if {[string is double -strict $number]} {
                lappend shown [figure [expr {$scale * $number}]]
            } else {
                lappend shown $number
            }
        }
        lappend lines "| $arc | $label | [join $shown { | }] |"
    }

    set headings {}
    foreach corner $corners {
        set short [lindex [split $corner _] 0]
        foreach side {ours kit} cell [list $name $kit_cell] {
            set heading "$cell $short"
            if {$interpolated($side,$corner)} {
                append heading " (interpolated)"
            }
            lappend headings $heading
        }
    }

    # CLOCK
    set widths {}
    foreach {label constraint} {"precharge (CLK low)" fall_constraint "evaluate (CLK high)" rise_constraint} {
        set numbers {}
        foreach corner $corners {
            set table [libread::timing_table $ours($corner) $name $clock $clock $constraint min_pulse_width]
            lappend numbers [figure [expr {1000 * [libread::lookup $table $slew $load]}]]
        }
        lappend widths "| $label | [join $numbers { | }] |"
    }

    # INPUT CONSTRAINTS
    set constraint_headings {}
    foreach corner $corners {
        set short [lindex [split $corner _] 0]
        lappend constraint_headings "$short setup_rising (ps)" "$short hold_falling (ps)"
    }
    set constraint_rows {}
    foreach input $inputs {
        set numbers {}
        foreach corner $corners {
            foreach type {setup_rising hold_falling} {
                lappend numbers [figure [expr {1000 * [input_constraint $ours($corner) $name $input $type]}]]
            }
        }
        lappend constraint_rows "| $input | [join $numbers { | }] |"
    }

    # TEXT
    set corner_text {}
    set our_files {}
    set kit_files {}
    foreach corner $corners {
        set conditions_now $conditions($corner)
        lappend corner_text "$corner ([lindex [split $corner _] 0],\
            [trim [dict get $conditions_now temperature]] C, [format %.2f [dict get $conditions_now voltage]] V)"
        lappend our_files [our_liberty lib $corner]
        lappend kit_files [file tail $theirs($corner)]
    }
    set interpolation {}
    foreach corner $corners {
        if {$interpolated(ours,$corner) || $interpolated(kit,$corner)} {
            set interpolation "A column marked interpolated is bilinear between the four nearest entries of its Liberty tables, because the slew or the load is not one of their points."
        }
    }
    set keeper "[trim [dict get $plan w_keep]]/[trim [dict get $plan l_keep]] um"
    set clock_headings [lmap corner $corners {lindex [split $corner _] 0}]
    if {[llength $outputs] == 1} {
        set output [lindex $outputs 0]
        set operation "$name is a footed domino gate with a keeper, at drive [dict get $params drive].\
            Its Liberty function is [lindex $liberty_functions 0].\
            While $clock is low the dynamic node precharges and $output is low.\
            While $clock is high the gate evaluates, and $output rises once the function is true and stays high until $clock falls."
    } else {
        set operation "$name is a footed domino gate with [expr {[llength $rails] ? "dual-rail inputs and " : ""}]a dynamic node,\
            keeper and output stage for each of [join $outputs { and }], at drive [dict get $params drive].\
            Its Liberty functions are [join $liberty_functions { and }].\
            While $clock is low the dynamic nodes precharge and [join $outputs { and }] are low.\
            While $clock is high the gate evaluates, and each output rises once its function is true and stays high until $clock falls."
    }
    if {[llength $rails]} {
        append operation " Both rails of an input are low in precharge and at most one of them rises in evaluate.\
            An input with both rails high is not legal.\
            No input may fall while $clock is high, because an input that falls during evaluate corrupts a dynamic node."
    } else {
        append operation " [join $inputs " and "] must not fall while $clock is high,\
            because an input that falls during evaluate corrupts the dynamic node."
    }
    if {[llength $outputs] == 1} {
        append operation " The keeper is $keeper (W/L) for a keeper ratio of [dict get $params keeper_ratio]."
    } else {
        append operation " Each keeper is $keeper (W/L) for a keeper ratio of [dict get $params keeper_ratio]."
    }
    set evaluate "[trim [dict get $plan w_eval]]/[trim [dict get $plan l_eval]] um"
    set fingers [dict get $plan eval_fingers]
    append operation " The evaluate length is [trim [dict get $plan l_eval]] um\
        (evaluate devices $evaluate W/L[expr {$fingers > 1 ? ", $fingers fingers each" : ""}])."
    set precharged [dict get $plan precharged]
    if {[llength $precharged]} {
        set pfets [lmap node $precharged {list MPRE_$node}]
        append operation " [expr {[llength $precharged] > 1 ? "Secondary precharge pfets" : "A secondary precharge pfet"}]\
            ([join $pfets {, }], pfet_01v8 [trim [dict get $plan w_pre]]/[trim [dict get $plan l_gate]] um, gate on $clock)\
            [expr {[llength $precharged] > 1 ? "precharge the internal nodes" : "precharges the internal node"}]\
            [join $precharged { and }] with the dynamic [expr {[llength $outputs] > 1 ? "nodes" : "node"}]."
    } else {
        append operation " No internal node has a secondary precharge pfet."
    }
    set mapping {}
    foreach {pin kit_pin} [concat [dict get $kit outputs] [dict get $kit inputs]] {
        if {[string index $kit_pin 0] eq "!"} {
            set verb [expr {[llength $mapping] ? "" : " stands"}]
            lappend mapping "the fall of [string range $kit_pin 1 end]$verb for the rise of $pin"
        }
    }
    set mapping_text ""
    if {[llength $mapping] == 1} {
        set mapping_text " In the $kit_cell columns [lindex $mapping 0]."
    } elseif {[llength $mapping]} {
        set mapping_text " In the $kit_cell columns [join [lrange $mapping 0 end-1] {, }] and [lindex $mapping end]."
    }

    set page {}
    lappend page "*Generated by gen/datasheet.tcl from library.tcl, the Liberty files and the LEF abstract. Do not edit.*" ""
    lappend page "# $name" ""
    lappend page $operation ""
    lappend page "## Pins" ""
    lappend page "| pin | direction | description | capacitance at tt (fF) |" "|---|---|---|---|"
    lappend page {*}$pin_rows ""
    lappend page "The supply pins are [join [lrange $supplies 0 end-1] {, }] and [lindex $supplies end].\
        Capacitance is given for the inputs only." ""
    lappend page "## Layout" ""
    lappend page "!\[$name layout\]($name.png)" ""
    lappend page "The cell is [trim $width] um wide and [trim $height] um tall ([figure $area] um2), as its LEF abstract gives.\
        $kit_cell, the kit cell of equal drive, takes [figure $kit_area] um2." ""
    lappend page "## Timing and power" ""
    lappend page "Figures are taken at an input slew of $slew ns and a load of $load pF ([trim [expr {1000 * $load}]] fF),\
        at [join $corner_text { and }]."
    lappend page ""
    lappend page "| arc | figure | [join $headings { | }] |" "|---|---|[string repeat ---| [llength $headings]]"
    lappend page {*}$lines ""
    lappend page "The $name columns are read from [join $our_files { and }], the committed copies of the Liberty files that char/ (the characteriser) writes.\
        The $kit_cell columns are read from the kit's [join $kit_files { and }] under [join $kit_folder /].\
        An arc marked no arc does not exist in that cell, because the domino output falls only in precharge and the kit gate has no clock.\
        Energies are the internal_power entries of each Liberty.$mapping_text[expr {$interpolation eq "" ? "" : " $interpolation"}]"
    lappend page ""
    set size [cells::table_points $params]
    if {$size != 5} {
        lappend page "The Liberty tables of $name hold $size by $size points, where the other cells hold 5 by 5,\
            to keep the characterisation of the library within its time budget.\
            They leave out one slew and one load of the 5 by 5 axes, never the point quoted here." ""
    }
    lappend page "## Clock" ""
    lappend page "| least pulse width of $clock (ps) | [join $clock_headings { | }] |" "|---|[string repeat ---| [llength $corners]]"
    lappend page {*}$widths ""
    lappend page "The widths are read at the same input slew as the timing table ($slew ns),\
        and as in the kit a width is never less than the full swing time of the $clock ramp (slew / 0.6)." ""
    lappend page "## Input hold" ""
    lappend page "Each data input carries a setup_rising and a hold_falling check of its fall against $clock,\
        read from the same Liberty files as the timing table.\
        A negative setup lets the input fall that long after the $clock rise,\
        and the hold is the time after the $clock fall before which it must not fall.\
        Each check is one value, taken with $clock and the input at the middle slew ($slew ns),\
        and it does not hold at every slew." ""
    lappend page "| input | [join $constraint_headings { | }] |" "|---|[string repeat ---| [llength $constraint_headings]]"
    lappend page {*}$constraint_rows ""
    lappend page "A design that uses $name must carry this line in its SDC for each instance,\
        with INSTANCE replaced by the instance name and CLOCK by the clock on its $clock pin." ""
    lappend page "```" [hold_line $inputs CLOCK INSTANCE] "```" ""
    lappend page "The hold of each data input is checked on its fall against the falling $clock edge,\
        and OpenSTA pairs that check with the $clock fall before the launching edge.\
        Without the line, an input launched by the rising $clock edge can fall early in evaluate and still pass.\
        The line moves the check of paths launched by the rising edge to the $clock fall that ends their evaluate phase.\
        Paths launched by the falling edge, from another domino output or a flip-flop on the falling edge, keep their own check,\
        and without -rise_from the line would flag them as well."
    return "[join $page \n]\n"
}

# FOOTER COLUMNS
# Rows of the switch bench: rows of the specification first, then the
# figures that only describe the wake. A step that a switch does not take
# leaves its cell empty.
namespace eval datasheet {
    variable switch_figures {
        bounce_mv           {bounce, the largest step (mV)}
        bounce_wait_mv      {bounce, WAIT_N step (mV)}
        bounce_wait1_mv     {bounce, WAIT1_N step (mV)}
        bounce_wait2_mv     {bounce, WAIT2_N step (mV)}
        bounce_sleep_mv     {bounce, SLEEP_N step (mV)}
        bounce_bypass_mv    {bounce, BYPASS step (mV)}
        active_vgnd_v       {VGND_V with BYPASS high, clocked at 250 MHz (V)}
        active_vgnd_board_v {the same against the board ground (V)}
        diode_vgnd_v        {VGND_V on the diode before BYPASS rises (V)}
        wake_time_ns        {wake time from SLEEP_N (ns)}
        sleep_gated_na      {sleep current behind the switch (nA)}
        sleep_ungated_na    {sleep current on the true ground (nA)}
        leak_ratio_pct      {sleep current ratio (%)}
    }
    variable footer_corners {tt_025C_1v80 ss_100C_1v60 sf_125C_1v95}

    # Each kind's words: what it is, its devices as {kind from to gate}, a
    # note on them, its wait pins, its modes and its wait pins' well
    variable footer_kinds {
        trimode {
            summary {the diode-based trimode footer of the ground-bounce paper (section II) with a bypass N3 across its diode}
            devices {
                N1 {nfet_01v8 VGND_V VMID SLEEP_N}
                N2 {nfet_01v8_lvt VMID VGND {VMID (diode)}}
                C1 {{nfet_01v8 gate capacitor} VMID VGND {source, drain and body on VGND}}
                P1 {{pfet_01v8_hvt, n-well on VBP} VGND_V VGND WAIT_N}
                N3 {nfet_01v8 VMID VGND BYPASS}
            }
            note {C1's gate sits on VMID, so its W/L gives its gate area. P1 is the wait multiple times 1.0 um.}
            waits {WAIT_N}
            modes {
                sleep {0 1 0 {floats up towards VPWR}}
                wait {0 0 0 {pulled down through P1}}
                {active on the diode} {1 1 0 {one diode drop above VGND}}
                active {1 1 1 {near VGND, through N1 and N3}}
            }
            pins {
                WAIT_N {li, top left} {wait pfet P1, low in wait}
            }
            well {P1's n-well, at VPWR unless biased}
        }
        ulp {
            summary {the ULP-diode footer of the ground-bounce paper (section III.A), with two parallel wait pfets and a bypass N3 across its diode}
            devices {
                N1 {nfet_01v8 VGND_V VMID SLEEP_N}
                P2 {{pfet_01v8_lvt, n-well on VMID} VMID MID VGND}
                N2 {nfet_01v8_lvt MID VGND VMID}
                C1 {{nfet_01v8 gate capacitor} VMID VGND {source, drain and body on VGND}}
                P1 {{pfet_01v8_hvt, n-well on VBP} VGND_V VGND WAIT1_N}
                P3 {{pfet_01v8_hvt, n-well on VBP} VGND_V VGND WAIT2_N}
                N3 {nfet_01v8 VMID VGND BYPASS}
            }
            note {P2 and N2 are the ULP diode from VMID to VGND, each gate on the other terminal, so that in reverse bias both see a gate voltage that turns them further off. In sleep VMID sits only a few millivolts above VGND, so the diode is not reverse biased there, and N1's off current sets the sleep current. C1's gate sits on VMID, so its W/L gives its gate area. P1 and P3 are each the wait multiple times 0.5 um.}
            waits {WAIT1_N WAIT2_N}
            modes {
                sleep {0 1 1 0 {floats up towards VPWR}}
                {wait, first step} {0 0 1 0 {pulled down through P1}}
                wait {0 0 0 0 {pulled down through P1 and P3}}
                {active on the diode} {1 1 1 0 {one diode drop above VGND}}
                active {1 1 1 1 {near VGND, through N1 and N3}}
            }
            pins {
                WAIT1_N {li, top left} {wait pfet P1, low in wait}
                WAIT2_N {li, top left} {wait pfet P3, falls after WAIT1_N in wait}
            }
            well {P1's and P3's n-well, at VPWR unless biased}
        }
    }
}

# Largest value of each switch row in the locked specification
proc datasheet::switch_limits {} {
    set limits [dict create]
    foreach table [corners::tables [file join $::root signoff domino.limits.toml] spec] {
        set entries [dict create]
        foreach entry [dict get $table entries] {
            lassign $entry number key value
            dict set entries $key $value
        }
        if {[dict exists $entries figure] && [dict exists $entries max]
                && [regexp {^"switch\.([a-z_]+)"$} [dict get $entries figure] -> figure]} {
            dict set limits $figure [dict get $entries max]
        }
    }
    return $limits
}

# A .param or .option of the bench deck, as written
proc datasheet::deck_setting {deck keyword name} {
    set in [open $deck]
    set text [read $in]
    close $in
    if {![regexp -line "^\\.$keyword\\s+$name\\s*=\\s*(\\S+)" $text -> value]} {
        error "$deck: no .$keyword $name"
    }
    return $value
}

proc datasheet::deck_parameter {deck name} {
    return [deck_setting $deck param $name]
}

# The switch cell of each kind in the bench deck, in the deck's order
proc datasheet::deck_switches {deck} {
    set in [open $deck]
    set text [read $in]
    close $in
    set switches [dict create]
    foreach {line kind cell} [regexp -all -inline -line {^Xswitch_([a-z]+)\s.*\s(\S+)\s*$} $text] {
        dict set switches $kind $cell
    }
    if {[dict keys $switches] ne [dict keys $switch_bench::steps]} {
        error "$deck: switches [dict keys $switches], where the bench prints [dict keys $switch_bench::steps]"
    }
    return $switches
}

# A time of the deck, such as 20n or 500p, in ns
proc datasheet::deck_ns {value} {
    set scale {f 1e-6 p 1e-3 n 1 u 1e3}
    if {![regexp {^([0-9.]+)([fpnu])$} $value -> number unit] || ![string is double -strict $number]} {
        error "cannot read the time '$value' of the bench deck"
    }
    return [trim [format %.3f [expr {$number * [dict get $scale $unit]}]]]
}

# Each corner's figures of each switch, from the bench's run log and the
# post script's largest step bounce, under the row names of switch_figures
proc datasheet::switch_run {run} {
    variable footer_corners
    variable switch_figures
    set figures [dict create]
    foreach corner $footer_corners {
        set log [file join $run $corner run.log]
        set post [file join $run $corner post.log]
        foreach path [list $log $post] {
            if {![file isfile $path]} {
                error "no bench output $path"
            }
        }
        set in [open $log]
        set text [read $in]
        close $in
        if {[catch {switch_bench::parse $text} printed]} {
            error "$log: $printed"
        }
        set in [open $post]
        set text [read $in]
        close $in
        if {[catch {switch_bench::parse_post $text} largest]} {
            error "$post: $largest"
        }
        dict for {kind values} $printed {
            set values [dict merge $values [dict get $largest $kind]]
            foreach row [dict keys $switch_figures] {
                foreach name [list $row ${kind}_$row] {
                    if {[dict exists $values $name]} {
                        dict set figures $corner $kind $row [dict get $values $name]
                    }
                }
            }
        }
    }
    return $figures
}

proc datasheet::footer_page {name params build run} {
    variable switch_figures
    variable footer_corners
    variable footer_kinds
    set plan [footers::plan $name $params]
    set bits [dict get $plan bits]
    set kind [dict get $plan kind]
    set words [dict get $footer_kinds $kind]
    set multiple [dict get $params wait_multiple]

    # SOURCES
    set lef [file join $build lef $name.lef]
    if {![file isfile $lef]} {
        error "no LEF abstract $lef"
    }
    lassign [generate::check_size $lef $bits] width height
    set figures [switch_run $run]
    set limits [switch_limits]
    foreach figure {bounce_mv active_vgnd_v leak_ratio_pct} {
        if {![dict exists $limits $figure]} {
            error "the specification has no limit on switch.$figure"
        }
    }
    set deck [file join $::root benches switch.sp]
    set switches [deck_switches $deck]
    set delay [deck_ns [deck_parameter $deck bypass_delay]]
    set edge [deck_ns [deck_parameter $deck bypass_edge]]
    set wait [trim [format %.3f [expr {[deck_ns [deck_parameter $deck t_sleep]] - [deck_ns [deck_parameter $deck t_wait]]}]]]
    set wait_delay [deck_ns [deck_parameter $deck wait_delay]]
    set control_edge [deck_ns [deck_parameter $deck control_edge]]

    # TEXT
    lappend page "*Generated by gen/datasheet.tcl from library.tcl, the LEF abstract and the switch bench's run. Do not edit.*"
    lappend page "" "# $name" ""
    lappend page "$name is [dict get $words summary], at wait multiple $multiple.\
        It is a column [expr {$bits == 1 ? "one bit row" : "$bits bit rows"}] tall, placed on the left of a macro's rows,\
        and switches their virtual ground VGND_V to the true ground VGND.\
        It has no logic, so it has no Liberty, and its Verilog model holds only its ports."
    lappend page "" "## Devices" ""
    lappend page "| device | kind | from | to | gate | W/L (um) | fingers |" "|---|---|---|---|---|---|---|"
    foreach {device row} [dict get $words devices] {
        lassign $row device_kind from to gate
        set sizes [dict get $plan devices $device]
        set total [trim [format %.3f [expr {[dict get $sizes W] * [dict get $sizes m]}]]]
        lappend page "| $device | $device_kind | $from | $to | $gate | $total/[trim [dict get $sizes L]] | [dict get $sizes m] |"
    }
    lappend page "" [dict get $words note]
    set waits [dict get $words waits]
    lappend page "" "## Modes" ""
    lappend page "| mode | SLEEP_N | [join $waits { | }] | BYPASS | VGND_V |" \
        "|[string repeat ---| [expr {[llength $waits] + 4}]]"
    foreach {mode row} [dict get $words modes] {
        lappend page "| $mode | [join $row { | }] |"
    }
    lappend page "" "The wake runs sleep, wait, active on the diode and active, with CLK held low until BYPASS is high.\
        Sleep entry lowers BYPASS first."
    lappend page "" "## Driver requirements" ""
    lappend page "The switch bench drives the pins as below, and the bench's figures hold for a driver that does no worse." ""
    lappend page "| requirement | value |" "|---|---|"
    set pins [concat SLEEP_N $waits]
    lappend page "| [join [lrange $pins 0 end-1] {, }] and [lindex $pins end] edges, 0 to VDD | no faster than $control_edge ns |"
    lappend page "| time in wait, from [lindex $waits 0] falling to SLEEP_N rising | $wait ns |"
    if {[llength $waits] > 1} {
        lappend page "| [lindex $waits 0] falling to [lindex $waits 1] falling | $wait_delay ns |"
    }
    lappend page "| SLEEP_N rising to BYPASS rising | $delay ns |"
    lappend page "| BYPASS edge, 0 to VDD | $edge ns |"
    lappend page "" "N1's gate charge reaches the true ground through its channel and body as SLEEP_N rises,\
        and with faster edges it sets the bounce of the SLEEP_N step, more than the charge that VGND_V gives up."
    lappend page "" "## Pins" ""
    lappend page "| pin | direction | layer | description |" "|---|---|---|---|"
    lappend page "| SLEEP_N | input | li, bottom left | sleep device N1, low in sleep and wait |"
    foreach {pin layer description} [dict get $words pins] {
        lappend page "| $pin | input | $layer | $description |"
    }
    lappend page "| BYPASS | input | li, bottom left | bypass N3 across the diode, high in active mode |"
    lappend page "| VGND_V | inout | met1 rails | virtual ground of the rows, on their VGND rails |"
    lappend page "| VGND | inout | met2 straps | true ground, on the rows' VNB straps |"
    lappend page "| VPWR | inout | met1 rails | passes through to the rows, reaches no device |"
    lappend page "| VBP | inout | li, n-well tap | [dict get $words well] |"
    lappend page "" "## Layout" ""
    lappend page "!\[$name layout\]($name.png)" ""
    lappend page "The column is [trim $width] um wide and [trim $height] um tall ([figure [expr {$width * $height}]] um2), as its LEF abstract gives."
    lappend page "" "## Switch bench" ""
    lappend page "Figures of the switch bench, as its last `signoff sim signoff/domino.toml switch` run printed them.\
        The bench judges [join [dict values $switches] { and }] alike, each extracted switch with its own set of the adder's twelve x1 leaf cells\
        (four times two dom_maj3_x1 and one dom_xor3_dr_x1) behind it, its own reference set,\
        and its own ground pin model (0.5 ohm, 10 nH, 2 pF), so that neither sees the other's bounce.\
        The reference set's VGND and VNB share the chip ground of the switch, and its capacitance to VPWR lowers the bounce figures.\
        A macro behind the switch has no such cells on its ground pin.\
        Both columns are given on every footer's page for comparison."
    lappend page "" "VGND_V is taken against the chip ground, which carries the cells' VNB,\
        because the chip ground rings on the pin model while the cells are clocked.\
        The ratio of sleep currents compares the cells behind the switch with the same cells on the true ground, CLK low.\
        Sleep currents are taken with gmin at [deck_setting $deck option gmin]."
    foreach corner $footer_corners {
        lappend page "" "### $corner" ""
        lappend page "| figure | limit | [join [dict values $switches] { | }] |" \
            "|[string repeat ---| [expr {[dict size $switches] + 2}]]"
        foreach {row row_words} $switch_figures {
            set values {}
            foreach switch_kind [dict keys $switches] {
                if {[dict exists $figures $corner $switch_kind $row]} {
                    lappend values [figure [dict get $figures $corner $switch_kind $row]]
                } elseif {[regexp {^bounce_(.+)_mv$} $row -> step] && $step ni [dict get $switch_bench::steps $switch_kind]} {
                    lappend values ""
                } else {
                    error "no $row of $switch_kind at $corner"
                }
            }
            if {[join $values ""] eq ""} {
                continue
            }
            set limit [expr {[dict exists $limits $row] ? "at most [dict get $limits $row]" : ""}]
            lappend page "| $row_words | $limit | [join $values { | }] |"
        }
    }
    return "[join $page \n]\n"
}

proc datasheet::main {argv} {
    set library [file join $::root library.tcl]
    set build [file join $::root build]
    set lib [file join $::root lib]
    set out [file join $::root doc datasheets]
    set pictures 1
    set switch_run [file join $::root build signoff domino.sim.switch spec switch]
    set names {}
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -library   { set argv [lassign $argv library] }
            -build     { set argv [lassign $argv build] }
            -lib       { set argv [lassign $argv lib] }
            -out       { set argv [lassign $argv out] }
            -nopicture { set pictures 0 }
            -switch    { set argv [lassign $argv switch_run] }
            default  {
                if {[string index $word 0] eq "-"} {
                    error "unknown option $word (-build DIR, -lib DIR, -out DIR, -library FILE, -switch DIR, -nopicture)"
                }
                lappend names $word
            }
        }
    }
    set cells [cells::load $library]
    set footers $cells::footers
    if {![llength $names]} {
        set names [concat [dict keys $cells] [dict keys $footers]]
    }

    # Every page is made before anything is written
    set pages {}
    foreach name $names {
        if {[dict exists $footers $name]} {
            if {[catch {footer_page $name [dict get $footers $name] $build $switch_run} text]} {
                error "$name: $text"
            }
            lappend pages $name $text
            continue
        }
        if {![dict exists $cells $name]} {
            error "$name: not in $library"
        }
        if {[catch {page $name [dict get $cells $name] $build $lib} text]} {
            error "$name: $text"
        }
        lappend pages $name $text
    }
    file mkdir $out
    foreach {name text} $pages {
        if {$pictures && [catch {picture [file join $build gds $name.gds] [file join $out $name.png]} message]} {
            error "$name: $message"
        }
        set file [open [file join $out $name.md] w]
        puts -nonewline $file $text
        close $file
        puts "wrote [file join $out $name.md]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
