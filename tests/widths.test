package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen libread.tcl]

# HAND CALCULATION
# The least CLK widths of dom_and2_x1 at tt against t = integral of C dV / I,
# with C summed from the extracted netlist and I from the kit's devices at
# three node voltages (Simpson's rule). The charge sharing into stack and
# foot is added as their capacitance over the precharge current at 0 V.

# Rough sky130 constants for the device capacitance
set oxide    8.3e-15   ;# F/um2, 4.15 nm gate oxide
set overlap  0.3e-15   ;# F/um of gate edge
set junction 1.0e-15   ;# F/um2
set sidewall 0.1e-15   ;# F/um

set cell dom_and2_x1
set vdd 1.8
set netlist [file join $root build extracted $cell.spice]
set liberty [file join $root lib diode_domino__tt_025C_1v80.lib]

proc scratch {} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        widths-[pid]-[clock microseconds]]
    file mkdir $folder
    return $folder
}

# Capacitance of a net in F, with wiring and overlap to Y counted twice
# because Y swings against the dynamic node
proc capacitance {netlist net} {
    set in [open $netlist]
    set lines [split [read $in] \n]
    close $in
    set total 0.0
    set devices 0
    foreach line $lines {
        if {[regexp {^Cw\d+\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
            if {$net in [list $a $b]} {
                set other [expr {$a eq $net ? $b : $a}]
                set total [expr {$total + $value * ($other eq "Y" ? 2 : 1)}]
            }
        } elseif {[regexp {^X\d+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+ad=(\S+)\s+pd=(\S+)\s+as=(\S+)\s+ps=(\S+)\s+w=(\S+)\s+l=(\S+)} \
                $line -> drain gate source ad pd as ps w l]} {
            incr devices
            set miller [expr {"Y" in [list $drain $source] ? 2 : 1}]
            if {$gate eq $net} {
                set total [expr {$total + $::oxide * $w * $l + $::overlap * $w * (1 + $miller)}]
            }
            foreach {terminal area perimeter} [list $drain $ad $pd $source $as $ps] {
                if {$terminal eq $net} {
                    set total [expr {$total + $::junction * $area + $::sidewall * $perimeter \
                        + $::overlap * $w * ($gate eq "Y" ? 2 : 1)}]
                }
            }
        }
    }
    if {!$devices || $total <= 0} {
        error "$netlist: no device or no capacitance on $net"
    }
    return $total
}

# W and L of the drawn keeper, the pfet gated by Y between VPWR and dynamic
proc keeper {netlist} {
    set in [open $netlist]
    set text [read $in]
    close $in
    set found {}
    foreach {whole drain gate source w l} [regexp -all -inline -line \
            {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__pfet_01v8\s.*\mw=(\S+)\s+l=(\S+)} $text] {
        if {$gate eq "Y" && [lsort [list $drain $source]] eq {VPWR dynamic}} {
            lappend found [list $w $l]
        }
    }
    if {[llength $found] != 1} {
        error "$netlist: [llength $found] keepers found, expected one"
    }
    return [lindex $found 0]
}

# Device currents at tt: the precharge pfet into a node at 0, 0.45 and 0.9
# of VDD, and the evaluate stack out of it at 1, 0.55 and 0.1 of VDD with
# the keeper against it while Y is low
proc currents {} {
    lassign [keeper $::netlist] keep_w keep_l
    set folder [scratch]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set deck [join [list \
        "dom_and2_x1 device currents for the pulse width hand calculation" \
        ".lib $models tt" \
        ".temp 25" \
        "vpwr vpwr 0 $::vdd" \
        "vpre pre 0 0" \
        "xpre pre 0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15" \
        "vdyn dyn 0 $::vdd" \
        "xa dyn vpwr stack 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15" \
        "xb stack vpwr foot 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15" \
        "xf foot vpwr 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15" \
        "vkeep keep 0 $::vdd" \
        "xkeep keep 0 vpwr vpwr sky130_fd_pr__pfet_01v8 w=$keep_w l=$keep_l" \
        ".control" \
        "foreach share 0 0.45 0.9" \
        "  alter vpre dc = \$share * $::vdd" \
        "  op" \
        "  print i(vpre)" \
        "end" \
        "foreach share 1 0.55 0.1" \
        "  alter vdyn dc = \$share * $::vdd" \
        "  alter vkeep dc = \$share * $::vdd" \
        "  op" \
        "  print i(vdyn) i(vkeep)" \
        "end" \
        "echo deck done" \
        ".endc" \
        ".end"] \n]
    set out [open [file join $folder currents.sp] w]
    puts $out $deck
    close $out
    set out [open [file join $folder .spiceinit] w]
    puts $out "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $out
    # Messages to a file of their own, so that none lands inside a value line
    set log [exec sh -c "cd [list $folder] && ngspice -b currents.sp 2> currents.err"]
    set in [open [file join $folder currents.err]]
    set messages [read $in]
    close $in
    if {![regexp -line {^deck done$} $log] || [regexp -line -nocase {^\s*(error|fatal)\y} $messages]} {
        error "ngspice did not finish the current deck:\n$log\n$messages"
    }
    set values {}
    foreach {whole name value} [regexp -all -inline -line {^(i\(v\w+\))\s+=\s+(\S+)$} $log] {
        lappend values $name [expr {abs($value)}]
    }
    if {[llength $values] != 18} {
        error "expected 9 currents from ngspice, found [expr {[llength $values] / 2}]:\n$log"
    }
    return $values
}

proc simpson {span first middle last} {
    return [expr {$span / 6.0 * (1.0 / $first + 4.0 / $middle + 1.0 / $last)}]
}

# Liberty entry of a CLK width at the fastest slew
proc width {constraint} {
    set table [libread::timing_table $::liberty $::cell CLK CLK $constraint]
    return [lindex [dict get $table values] 0 0]
}

set currents [currents]
set precharge_current [lmap {name value} [lrange $currents 0 5] {set value}]
set evaluate_current {}
foreach {stack_name stack keep_name keep} [lrange $currents 6 end] share {1 0.55 0.1} {
    lappend evaluate_current [expr {$share > 0.5 ? $stack - $keep : $stack}]
}
set dynamic [capacitance $netlist dynamic]
set internal [expr {[capacitance $netlist stack] + [capacitance $netlist foot]}]

test widths-1.1 {least precharge width within 0.75 to 1.35 of the hand calculation} -body {
    set hand [expr {($dynamic * [simpson [expr {0.9 * $vdd}] {*}$precharge_current] \
        + $internal * ($vdd - 0.6) / [lindex $precharge_current 0]) * 1e9}]
    set ratio [expr {[width fall_constraint] / $hand}]
    list [expr {$ratio > 0.75 && $ratio < 1.35}] [format "hand %.1f ps, Liberty %.1f ps" \
        [expr {$hand * 1000}] [expr {[width fall_constraint] * 1000}]]
} -match glob -result {1 *}

test widths-1.2 {least evaluate width within 0.75 to 1.35 of the hand calculation} -body {
    set hand [expr {$dynamic * [simpson [expr {0.9 * $vdd}] {*}$evaluate_current] * 1e9}]
    set ratio [expr {[width rise_constraint] / $hand}]
    list [expr {$ratio > 0.75 && $ratio < 1.35}] [format "hand %.1f ps, Liberty %.1f ps" \
        [expr {$hand * 1000}] [expr {[width rise_constraint] * 1000}]]
} -match glob -result {1 *}

test widths-1.4 {a netlist without its keeper fails} -body {
    set folder [scratch]
    set path [file join $folder cell.spice]
    set out [open $path w]
    puts $out ".subckt dom_and2_x1 A B CLK Y VPWR VGND VNB\nX0 dynamic CLK VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n.ends"
    close $out
    keeper $path
} -returnCodes error -match glob -result {*0 keepers found, expected one}

test widths-1.3 {a net with no device fails} -body {
    capacitance $netlist no_such_net
} -returnCodes error -match glob -result {*no device or no capacitance on no_such_net}

cleanupTests
