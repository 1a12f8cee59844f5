#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root tests logic_states.tcl]

namespace eval truth_table {
    variable clock CLK
    variable precharge 2.0    ;# ns, CLK low in each cycle
    variable evaluate 3.0     ;# ns, CLK high in each cycle
    variable change 0.5       ;# ns into precharge at which the inputs move
    variable edge 0.05        ;# ns
    variable probe 0.1        ;# ns before each CLK edge at which outputs are read
    variable rail_share 0.1   ;# an output within this share of VDD of a rail is at that rail
}

# STATES
# Level of each output in evaluate
proc truth_table::expected {definition state} {
    variable clock
    set levels [dict create]
    foreach output [dict keys [dict get $definition outputs]] {
        dict set levels $output [cells::evaluate [dict get $definition outputs $output] [dict merge [list $clock 1] $state]]
    }
    return $levels
}

# DECK
# One cycle a state, the inputs set in precharge as signoff's logic deck
# sets them, each output read just before CLK rises and just before it falls
proc truth_table::deck {cell definition labels corner netlist models} {
    variable clock
    variable precharge
    variable evaluate
    variable change
    variable edge
    variable probe
    set vdd [dict get $corner vdd]
    set inputs [dict get $definition inputs]
    set outputs [dict keys [dict get $definition outputs]]
    set ports [deck::cell_ports $netlist $cell [concat $inputs $clock $outputs VPWR VGND VNB]]
    set period [expr {$precharge + $evaluate}]

    set levels [dict create]
    foreach pin [concat $inputs $clock] {
        dict set levels $pin [list 0]
    }
    set measures {}
    set index 0
    foreach label $labels {
        set state [logic_states::state $definition $label]
        if {![cells::legal $definition $state]} {
            error "state '$label' is not legal"
        }
        set start [expr {$index * $period}]
        foreach input $inputs {
            set level [dict get $state $input]
            if {[lindex [dict get $levels $input] end] != $level} {
                dict lappend levels $input [list [expr {$start + $change}] $level]
            }
        }
        set rise [expr {$start + $precharge}]
        set fall [expr {$start + $period}]
        dict lappend levels $clock [list $rise 1] [list $fall 0]
        foreach output $outputs {
            set node [string tolower $output]
            lappend measures "meas tran ${node}_${index}_pre find v($node) at=[format %.9gn [expr {$rise - $probe}]]"
            lappend measures "meas tran ${node}_${index}_eval find v($node) at=[format %.9gn [expr {$fall - $probe}]]"
        }
        incr index
    }
    set stop [expr {$index * $period + 0.5}]

    set lines [list "$cell truth table at [dict get $corner name]" ""]
    lappend lines {*}$models
    lappend lines ".temp [dict get $corner temp]" ".param vdd = $vdd"
    # A state that leaves an output low has its dynamic node held by the
    # keeper alone, so gmin is set below the keeper's off current.
    lappend lines ".option gmin=1e-15" ".include [list $netlist]" ""
    set nodes [lmap port $ports {
        switch -- $port {
            VGND - VNB { string cat 0 }
            default { string tolower $port }
        }
    }]
    lappend lines "Xcell [join $nodes { }] $cell"
    lappend lines "Vvpwr vpwr 0 $vdd"
    foreach pin [concat $inputs $clock] {
        lappend lines "V[string tolower $pin] [string tolower $pin] 0 [deck::pwl [dict get $levels $pin] [expr {0.6 * $edge}] $vdd]"
    }
    foreach output $outputs {
        lappend lines "C[string tolower $output] [string tolower $output] 0 2f"
    }
    lappend lines "" ".control" "tran 2p [format %.9gn $stop] 0 10p" {*}$measures "echo deck done" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Names that the deck's measures print
proc truth_table::names {definition labels} {
    set names {}
    for {set index 0} {$index < [llength $labels]} {incr index} {
        foreach output [dict keys [dict get $definition outputs]] {
            lappend names [string tolower $output]_${index}_pre [string tolower $output]_${index}_eval
        }
    }
    return $names
}

# JUDGING
# Misses of one corner's values: every output must be low at the end of
# precharge and at the level of its function at the end of evaluate
proc truth_table::judge {definition labels vdd values} {
    variable rail_share
    set misses {}
    set index 0
    foreach label $labels {
        set expected [expected $definition [logic_states::state $definition $label]]
        dict for {output level} $expected {
            set node [string tolower $output]
            foreach {phase want} [list pre 0 eval $level] {
                set value [dict get $values ${node}_${index}_$phase]
                set shown [format %.3f $value]
                if {$value <= $rail_share * $vdd} {
                    set got 0
                } elseif {$value >= (1 - $rail_share) * $vdd} {
                    set got 1
                } else {
                    lappend misses "$label $output [expr {$phase eq "pre" ? "in precharge" : "in evaluate"}]: $shown V, between the rails"
                    continue
                }
                if {$got != $want} {
                    lappend misses "$label $output [expr {$phase eq "pre" ? "in precharge" : "in evaluate"}]: $shown V where $want was expected"
                }
            }
        }
        incr index
    }
    return $misses
}

# RUN
# One ngspice run a corner, one after the other, in the given folder. The
# result is a dict of corner name -> label -> output -> level in V at the
# end of evaluate. Any miss fails with every miss named.
proc truth_table::run {cell labels corner_names netlist folder} {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set library [cells::load [file join $::root library.tcl]]
    if {![dict exists $library $cell]} {
        error "$cell is not in library.tcl"
    }
    set definition [cells::definition [dict get $library $cell function]]
    set corners [corners::read [file join $::root signoff domino.limits.toml]]
    set results [dict create]
    set misses {}
    foreach name $corner_names {
        set found 0
        foreach candidate $corners {
            if {[dict get $candidate name] eq $name} {
                set corner $candidate
                set found 1
            }
        }
        if {!$found} {
            error "no corner $name in the limits file"
        }
        set run [file join $folder $name]
        file mkdir $run
        char::spiceinit $run
        set out [open [file join $run truth.sp] w]
        puts -nonewline $out [deck $cell $definition $labels $corner $netlist [char::model_lines [dict get $corner process]]]
        close $out
        # ngspice's messages to a file of their own, so that none lands inside a value line
        if {[catch {exec env OMP_NUM_THREADS=1 sh -c "cd [list $run] && ngspice -b truth.sp > truth.log 2> truth.err"} message]} {
            error "$name: ngspice failed: $message"
        }
        set values [results::parse [file join $run truth.log] [names $definition $labels] [file join $run truth.err]]
        foreach miss [judge $definition $labels [dict get $corner vdd] $values] {
            lappend misses "$name $miss"
        }
        set index 0
        foreach label $labels {
            foreach output [dict keys [dict get $definition outputs]] {
                dict set results $name $label $output [format %.3f [dict get $values [string tolower $output]_${index}_eval]]
            }
            incr index
        }
    }
    if {[llength $misses]} {
        error "$cell: [join $misses {; }]"
    }
    return $results
}

proc truth_table::main {argv} {
    set cell ""
    set labels {}
    set corner_names {tt_025C_1v80 ss_100C_1v60}
    set netlist ""
    set folder ""
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            -cell    { set argv [lassign $argv cell] }
            -states  { set argv [lassign $argv labels] }
            -corners { set argv [lassign $argv corner_names] }
            -netlist { set argv [lassign $argv netlist] }
            -run     { set argv [lassign $argv folder] }
            default  { error "unknown option $word (-cell NAME, -states LIST, -corners LIST, -netlist FILE, -run DIR)" }
        }
    }
    if {$cell eq "" || ![llength $labels]} {
        error "usage: truth_table.tcl -cell NAME -states LIST \[-corners LIST\] \[-netlist FILE\] \[-run DIR\]"
    }
    if {$netlist eq ""} {
        set netlist [file join $::root build extracted $cell.spice]
    }
    if {$folder eq ""} {
        set folder [file join $::root build truth_table $cell]
    }
    dict for {corner states} [run $cell $labels $corner_names $netlist $folder] {
        dict for {label levels} $states {
            puts "$corner $label [join [lmap {output value} $levels {string cat "$output=$value V"}] { }]"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {truth_table::main $argv} message]} {
        puts stderr "truth_table: $message"
        exit 1
    }
}
