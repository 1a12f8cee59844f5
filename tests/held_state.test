package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests held_state.tcl]

proc scratch {} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        held-state-[pid]-[clock microseconds]]
    file mkdir $folder
    return $folder
}

proc scratch_file {name text} {
    set path [file join [scratch] $name]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

proc liberty {corner} {
    return [file join $::root lib diode_domino__$corner.lib]
}

proc netlist {cell} {
    return [file join $::root build extracted $cell.spice]
}

proc held {cell corner slew load} {
    held_state::check $cell $corner $slew $load [liberty $corner] [netlist $cell] [scratch]
}

# Four states of which 101 is the slowest, each with its own transition
proc figures {delay transition} {
    return [list 011 {20.0 12.0} 101 [list $delay $transition] 110 {25.0 15.0} 111 {15.0 10.0}]
}

# HELD SIDE STATES AGAINST THE TABLE
test held-1.1 {dom_maj3_x4 ss_100C_1v60, CLK slew 0.01 ns, load 0.5 fF: slowest held state within the table} -body {
    held dom_maj3_x4 ss_100C_1v60 0.01 0.0005
} -result {}

test held-1.2 {dom_maj3_x4 ss_100C_1v60, CLK slew 0.122474 ns, load 3.4085 fF: slowest held state within the table} -body {
    held dom_maj3_x4 ss_100C_1v60 0.122474 0.0034085
} -result {}

test held-1.3 {dom_maj3_x2 ss_100C_1v60, CLK slew 0.01 ns, load 0.5 fF: slowest held state within the table} -body {
    held dom_maj3_x2 ss_100C_1v60 0.01 0.0005
} -result {}

test held-1.4 {dom_maj3_x2 ss_100C_1v60, CLK slew 0.122474 ns, load 3.4085 fF: slowest held state within the table} -body {
    held dom_maj3_x2 ss_100C_1v60 0.122474 0.0034085
} -result {}

test held-1.5 {dom_maj3_x2 tt_025C_1v80, CLK slew 0.122474 ns, load 3.4085 fF: slowest held state within the table} -body {
    held dom_maj3_x2 tt_025C_1v80 0.122474 0.0034085
} -result {}

test held-1.6 {dom_maj3_x1 tt_025C_1v80, CLK slew 0.122474 ns, load 3.4085 fF: slowest held state within the table} -body {
    held dom_maj3_x1 tt_025C_1v80 0.122474 0.0034085
} -result {}

# DATA ARCS FROM HELD SIDE STATES
proc held_data {cell corner slew load output input sides} {
    held_state::data_check $cell $corner $slew $load [liberty $corner] [netlist $cell] [scratch] $output $input $sides
}

test held-2.1 {dom_ao21_x4 ss_100C_1v60, B1 to Y, slew 0.650743 ns, load 0.5 fF: slowest held side state within the table} -body {
    held_data dom_ao21_x4 ss_100C_1v60 0.650743 0.0005 Y B1 {00 {A1 0 A2 0} 01 {A1 0 A2 1} 10 {A1 1 A2 0}}
} -result {}

test held-2.2 {dom_xor3_dr_x2 tt_025C_1v80, B_N to Y, slew 0.01 ns, load 0.5 fF: slowest held side state within the table} -body {
    held_data dom_xor3_dr_x2 tt_025C_1v80 0.01 0.0005 Y B_N {a1c0 {A 1 A_N 0 B 0 C 0 C_N 1} a0c1 {A 0 A_N 1 B 0 C 1 C_N 0}}
} -result {}

test held-run-2.1 {a data deck holds the side states at DC and raises the input after CLK} -body {
    set corner {name tt_025C_1v80 process tt vdd 1.8 temp 25}
    set text [held_state::data_deck dom_ao21_x4 $corner 0.01 0.0005 [netlist dom_ao21_x4] {} {A1 A2 B1} Y Y B1 {01 {A1 0 A2 1}}]
    lsearch -all -inline -regexp [split $text \n] {^(V|X|C|tran|meas)}
} -result {{Vclk clk 0 pwl(0 0 0.5n 0 0.516666667n 1.8)} {Vdata data 0 pwl(0 0 3.01666667n 0 3.03333333n 1.8)} {Vvpwr_01 vpwr_01 0 1.8} {Cy_01 y_01 0 0.0005p} {Va1_01 a1_01 0 0.0} {Va2_01 a2_01 0 1.8} {Xcell_01 a1_01 a2_01 data clk y_01 vpwr_01 0 0 dom_ao21_x4} {tran 1p 5.53333333n 0 0.25n} {meas tran d_01 trig v(data) val=0.9 rise=1 targ v(y_01) val=0.9 rise=1} {meas tran t_01 trig v(y_01) val=0.36 rise=1 targ v(y_01) val=1.44 rise=1}}

test held-run-2.2 {a side state with no level for an input fails} -body {
    set corner {name tt_025C_1v80 process tt vdd 1.8 temp 25}
    held_state::data_deck dom_ao21_x4 $corner 0.01 0.0005 [netlist dom_ao21_x4] {} {A1 A2 B1} Y Y B1 {01 {A1 0}}
} -returnCodes error -result {side state 01 gives no level for A2}

test held-run-2.3 {a data arc with no Liberty file fails before ngspice runs} -body {
    held_state::data_check dom_ao21_x4 ss_100C_1v60 0.650743 0.0005 [file join [scratch] none.lib] \
        [netlist dom_ao21_x4] [scratch] Y B1 {01 {A1 0 A2 1}}
} -returnCodes error -match glob -result {*/none.lib: no such Liberty file}

test held-run-2.4 {a data arc off the table grid fails} -body {
    held_state::data_check dom_ao21_x4 ss_100C_1v60 0.6 0.0005 [liberty ss_100C_1v60] \
        [netlist dom_ao21_x4] [scratch] Y B1 {01 {A1 0 A2 1}}
} -returnCodes error -match glob -result {*: dom_ao21_x4 cell_rise has no grid point at 0.6 ns, 0.0005 pF}

test held-run-2.5 {a data arc on a netlist that ngspice cannot read fails} -body {
    set in [open [netlist dom_ao21_x4]]
    set text [read $in]
    close $in
    set broken [scratch_file dom_ao21_x4.spice [string map {sky130_fd_pr__nfet_01v8_lvt no_such_model} $text]]
    held_state::data_check dom_ao21_x4 ss_100C_1v60 0.650743 0.0005 [liberty ss_100C_1v60] \
        $broken [scratch] Y B1 {01 {A1 0 A2 1}}
} -returnCodes error -match glob -result {dom_ao21_x4 ss_100C_1v60: ngspice failed: *}

# LIMITS
# 5 % of a 100 ps entry is 5 ps, wider than the 2 ps floor. 5 % of a 30 ps
# entry is 1.5 ps, so the floor of 2 ps applies.
test held-limit-1.1 {figures just inside the 5 % limit on both sides pass} -body {
    list [held_state::judge [figures 104.9 94.9] 100 99.8] [held_state::judge [figures 95.1 105.1] 100 100.2]
} -result {{} {}}

test held-limit-1.2 {a delay just past 5 % above the table fails} -body {
    held_state::judge [figures 105.1 100.0] 100 100
} -result {{state 101 delay 105.1 ps, table 100.0 ps (limit 5.0 ps)}}

test held-limit-1.3 {a delay just past 5 % below the table fails} -body {
    held_state::judge [figures 94.9 100.0] 100 100
} -result {{state 101 delay 94.9 ps, table 100.0 ps (limit 5.0 ps)}}

test held-limit-1.4 {a transition just past 5 % on either side fails} -body {
    list [held_state::judge [figures 100.0 105.1] 100 100] [held_state::judge [figures 100.0 94.9] 100 100]
} -result {{{state 101 transition 105.1 ps, table 100.0 ps (limit 5.0 ps)}} {{state 101 transition 94.9 ps, table 100.0 ps (limit 5.0 ps)}}}

test held-limit-1.5 {figures just inside the 2 ps floor on both sides pass} -body {
    list [held_state::judge [figures 100.0 31.9] 98.1 30] [held_state::judge [figures 100.0 28.1] 101.9 30]
} -result {{} {}}

test held-limit-1.6 {a transition just past 2 ps on either side of a short entry fails} -body {
    list [held_state::judge [figures 100.0 32.1] 100 30] [held_state::judge [figures 100.0 27.9] 100 30]
} -result {{{state 101 transition 32.1 ps, table 30.0 ps (limit 2.0 ps)}} {{state 101 transition 27.9 ps, table 30.0 ps (limit 2.0 ps)}}}

test held-limit-1.7 {a delay just past 2 ps on either side of a short entry fails} -body {
    list [held_state::judge [figures 32.1 30.0] 30 30] [held_state::judge [figures 27.9 30.0] 30 30]
} -result {{{state 101 delay 32.1 ps, table 30.0 ps (limit 2.0 ps)}} {{state 101 delay 27.9 ps, table 30.0 ps (limit 2.0 ps)}}}

test held-limit-1.8 {a delay and a transition both out are two misses} -body {
    held_state::judge [figures 110.0 40.0] 100 30
} -result {{state 101 delay 110.0 ps, table 100.0 ps (limit 5.0 ps)} {state 101 transition 40.0 ps, table 30.0 ps (limit 2.0 ps)}}

# SLOWEST STATE
test held-pick-1.1 {a slowest state after a faster one gives its own transition} -body {
    held_state::slowest {011 {150.0 40.0} 101 {160.0 35.0} 110 {155.0 45.0} 111 {140.0 30.0}}
} -result {101 160.0 35.0}

test held-pick-1.2 {a slowest state before a slower-edged one gives its own transition} -body {
    held_state::slowest {011 {170.0 35.0} 101 {160.0 45.0} 110 {155.0 50.0} 111 {140.0 30.0}}
} -result {011 170.0 35.0}

test held-pick-1.3 {the transition judged is that of the slowest state, not the nearest to the table} -body {
    held_state::judge {011 {150.0 40.0} 101 {160.0 47.0} 110 {155.0 40.0} 111 {140.0 40.0}} 160 40
} -result {{state 101 transition 47.0 ps, table 40.0 ps (limit 2.0 ps)}}

test held-pick-1.4 {the figures in dict order other than the state order give the same pick} -body {
    held_state::slowest {111 {140.0 30.0} 110 {155.0 45.0} 101 {160.0 35.0} 011 {150.0 40.0}}
} -result {101 160.0 35.0}

# VALUES THAT CANNOT BE JUDGED
test held-value-1.1 {a garbled delay fails} -body {
    held_state::judge {011 {150.0 40.0} 101 {1x0 35.0} 110 {155.0 45.0} 111 {140.0 30.0}} 160 40
} -returnCodes error -result {state 101: '1x0' is not a number}

test held-value-1.2 {a missing transition fails} -body {
    held_state::judge {011 {150.0 40.0} 101 160.0 110 {155.0 45.0} 111 {140.0 30.0}} 160 40
} -returnCodes error -result {state 101: '160.0' is not a delay and a transition}

test held-value-1.3 {an empty transition fails} -body {
    held_state::judge {011 {150.0 40.0} 101 {160.0 {}} 110 {155.0 45.0} 111 {140.0 30.0}} 160 40
} -returnCodes error -result {state 101: '' is not a number}

test held-value-1.4 {a missing state fails} -body {
    held_state::judge {011 {150.0 40.0} 101 {160.0 35.0} 111 {140.0 30.0}} 160 40
} -returnCodes error -result {no figures for state 110}

test held-value-1.5 {a garbled table entry fails} -body {
    held_state::judge [figures 100.0 30.0] 100 0.1x
} -returnCodes error -result {table transition '0.1x' is not a number}

test held-value-1.6 {a log with a garbled value fails} -body {
    set log [scratch_file held.log "d_011 = 1.5e-10\nd_101 = 1.6e-1O\nd_110 = 1.5e-10\nd_111 = 1.4e-10\nt_011 = 4e-11\nt_101 = 4e-11\nt_110 = 4e-11\nt_111 = 4e-11\ndeck done\n"]
    held_state::figures $log [scratch_file held.err ""]
} -returnCodes error -match glob -result {*held.log: d_101 is not a number: '1.6e-1O'}

test held-value-1.7 {a log that misses a value fails} -body {
    set log [scratch_file held.log "d_011 = 1.5e-10\nd_101 = 1.6e-10\nd_110 = 1.5e-10\nd_111 = 1.4e-10\nt_011 = 4e-11\nt_110 = 4e-11\nt_111 = 4e-11\ndeck done\n"]
    held_state::figures $log [scratch_file held.err ""]
} -returnCodes error -match glob -result {*held.log: no value for t_101 *}

test held-value-1.8 {a log gives the figures in ps} -body {
    set log [scratch_file held.log "d_011 = 1.5e-10\nd_101 = 1.6e-10\nd_110 = 1.55e-10\nd_111 = 1.4e-10\nt_011 = 4e-11\nt_101 = 3.5e-11\nt_110 = 4.5e-11\nt_111 = 3e-11\ndeck done\n"]
    set figures [held_state::figures $log [scratch_file held.err ""]]
    dict map {state pair} $figures {lmap value $pair {format %.1f $value}}
} -result {011 {150.0 40.0} 101 {160.0 35.0} 110 {155.0 45.0} 111 {140.0 30.0}}

# RUNS THAT CANNOT BE JUDGED
test held-run-1.1 {a missing Liberty file fails before ngspice runs} -body {
    held_state::check dom_maj3_x2 tt_025C_1v80 0.122474 0.0034085 [file join [scratch] none.lib] [netlist dom_maj3_x2] [scratch]
} -returnCodes error -match glob -result {*/none.lib: no such Liberty file}

test held-run-1.2 {a point off the table grid fails} -body {
    held_state::check dom_maj3_x2 tt_025C_1v80 0.1 0.0034085 [liberty tt_025C_1v80] [netlist dom_maj3_x2] [scratch]
} -returnCodes error -match glob -result {*: dom_maj3_x2 cell_rise has no grid point at 0.1 ns, 0.0034085 pF}

test held-run-1.3 {a missing netlist fails} -body {
    held_state::check dom_maj3_x2 tt_025C_1v80 0.122474 0.0034085 [liberty tt_025C_1v80] [file join [scratch] none.spice] [scratch]
} -returnCodes error -match glob -result {dom_maj3_x2: no extracted netlist */none.spice*}

test held-run-1.4 {a netlist that ngspice cannot read fails} -body {
    set in [open [netlist dom_maj3_x2]]
    set text [read $in]
    close $in
    set broken [scratch_file dom_maj3_x2.spice [string map {sky130_fd_pr__nfet_01v8_lvt no_such_model} $text]]
    held_state::check dom_maj3_x2 tt_025C_1v80 0.122474 0.0034085 [liberty tt_025C_1v80] $broken [scratch]
} -returnCodes error -match glob -result {dom_maj3_x2 tt_025C_1v80: ngspice failed: *}

test held-run-1.5 {the deck holds each state at DC and one clock pulse} -body {
    set corner {name tt_025C_1v80 process tt vdd 1.8 temp 25}
    set text [held_state::deck dom_maj3_x2 $corner 0.122474 0.0034085 [netlist dom_maj3_x2] {}]
    lsearch -all -inline -regexp [split $text \n] {^(V\S*_101 |Vclk|Xcell_101|Cy_101|\.option|tran|meas tran \S+_101)}
} -result {{.option method=trap reltol=1e-3 chgtol=1e-16} {.option trtol=0.15} {.option gmin=1e-15} {Vclk clk 0 pwl(0 0 0.5n 0 0.704123333n 1.8 2.5n 1.8 2.70412333n 0)} {Vvpwr_101 vpwr_101 0 1.8} {Va_101 a_101 0 1.8} {Vb_101 b_101 0 0.0} {Vc_101 c_101 0 1.8} {Xcell_101 a_101 b_101 c_101 clk y_101 vpwr_101 0 0 dom_maj3_x2} {Cy_101 y_101 0 0.0034085p} {tran 1p 3.20412333n 0 0.25n} {meas tran d_101 trig v(clk) val=0.9 rise=1 targ v(y_101) val=0.9 rise=1} {meas tran t_101 trig v(y_101) val=0.36 rise=1 targ v(y_101) val=1.44 rise=1}}

cleanupTests
