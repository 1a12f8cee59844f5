package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen schematic.tcl]

set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set out [file join $base schematic-cells-test-[pid]-[clock microseconds]]
file mkdir $out

# Netlist without comment lines
proc body {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set keep {}
    foreach line [split $text \n] {
        if {$line eq "" || [string match {\**} $line]} continue
        lappend keep $line
    }
    join $keep \n
}

# Devices shared by every domino template
set common {
    MPRE  {W 0.42 L 0.15 m 1}
    MFOOT {W 1.26 L 0.15 m 1}
    MKEEP {W 0.42 L 0.25 m 1}
    MPOUT {W 1.0  L 0.15 m 1}
    MNOUT {W 0.42 L 0.15 m 1}
}
set evaluate {W 0.84 L 0.25 m 1}

set ao21 [dict merge $common [list MA1 $evaluate MA2 $evaluate MB1 {W 0.42 L 0.25 m 1}]]
set maj3 [dict merge $common [list MA $evaluate MB $evaluate MC $evaluate MA_2 $evaluate MB_2 $evaluate \
    MPRE_n2 {W 0.42 L 0.15 m 1}]]

# Two output stages share one foot, which carries two fingers
set xor3 [dict merge $common {
    MFOOT     {W 0.84 L 0.15 m 2}
    MPRE_Y_N  {W 0.42 L 0.15 m 1}
    MKEEP_Y_N {W 0.42 L 0.25 m 1}
    MPOUT_Y_N {W 1.0  L 0.15 m 1}
    MNOUT_Y_N {W 0.42 L 0.15 m 1}
    MPRE_odd  {W 0.42 L 0.15 m 1}
    MPRE_even {W 0.42 L 0.15 m 1}
}]
foreach name {MA MA_N MB MB_2 MB_N MB_N_2 MC_N MC MC_2 MC_N_2} {
    dict set xor3 $name $evaluate
}

test schematic_cells-1.1 {dom_ao21 netlist} -body {
    body [schematic::netlist dom_ao21 dom_ao21_x1 $ao21 $out]
} -result [join {
    {.subckt dom_ao21_x1 A1 A2 B1 CLK Y VPWR VGND VNB}
    {XMPRE dynamic CLK VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1}
    {XMA1 dynamic A1 n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.84 nf=1 m=1}
    {XMA2 n1 A2 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.84 nf=1 m=1}
    {XMB1 dynamic B1 foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.42 nf=1 m=1}
    {XMFOOT foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 nf=1 m=1}
    {XMKEEP dynamic Y VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.25 W=0.42 nf=1 m=1}
    {XMPOUT Y dynamic VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 m=1}
    {XMNOUT Y dynamic VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1}
    {.ends}
} \n]

test schematic_cells-1.2 {dom_maj3 netlist} -body {
    body [schematic::netlist dom_maj3 dom_maj3_x1 $maj3 $out]
} -result [join {
    {.subckt dom_maj3_x1 A B C CLK Y VPWR VGND VNB}
    {XMPRE dynamic CLK VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1}
    {XMA dynamic A n1 VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.84 nf=1 m=1}
    {XMB n1 B foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.84 nf=1 m=1}
    {XMC dynamic C n2 VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.84 nf=1 m=1}
    {XMA_2 n2 A foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.84 nf=1 m=1}
    {XMB_2 n2 B foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.84 nf=1 m=1}
    {XMFOOT foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.26 nf=1 m=1}
    {XMKEEP dynamic Y VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.25 W=0.42 nf=1 m=1}
    {XMPOUT Y dynamic VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 m=1}
    {XMNOUT Y dynamic VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1}
    {XMPRE_n2 n2 CLK VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1}
    {.ends}
} \n]

test schematic_cells-1.3 {the n2 precharge pfet can be left out} -body {
    set text [body [schematic::netlist dom_maj3 dom_maj3_x4 [dict merge $maj3 {MPRE_n2 {omit 1}}] $out]]
    list [regexp -line {^XMPRE_n2 } $text] [regexp -line {^XMPRE dynamic CLK } $text] \
        [llength [regexp -all -inline -line {^X\S+ } $text]]
} -result {0 1 10}

test schematic_cells-1.4 {an omitted instance takes no sizes} -body {
    list [catch {schematic::netlist dom_maj3 dom_maj3_x4 [dict merge $maj3 {MPRE_n2 {omit 1 W 0.42}}] $out} message] $message
} -result {1 {schematic dom_maj3_x4: MPRE_n2 takes omit 1 alone, not "omit 1 W 0.42"}}

test schematic_cells-1.5 {dom_xor3_dr netlist} -body {
    body [schematic::netlist dom_xor3_dr dom_xor3_dr_x1 $xor3 $out]
} -result [join {
    {.subckt dom_xor3_dr_x1 A A_N B B_N C C_N CLK Y Y_N VPWR VGND VNB}
    {XMPRE dynamic CLK VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1}
    {XMKEEP dynamic Y VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.25 W=0.42 nf=1 m=1}
    {XMPOUT Y dynamic VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 m=1}
    {XMNOUT Y dynamic VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1}
    {XMPRE_Y_N dynamic_n CLK VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1}
    {XMKEEP_Y_N dynamic_n Y_N VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.25 W=0.42 nf=1 m=1}
    {XMPOUT_Y_N Y_N dynamic_n VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 m=1}
    {XMNOUT_Y_N Y_N dynamic_n VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1}
    {XMFOOT foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 m=2}
    {XMA n_a A foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.84 nf=1 m=1}
    {XMA_N n_an A_N foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.84 nf=1 m=1}
    {XMB odd B n_an VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.84 nf=1 m=1}
    {XMB_2 even B n_a VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.84 nf=1 m=1}
    {XMB_N odd B_N n_a VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.84 nf=1 m=1}
    {XMB_N_2 even B_N n_an VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.84 nf=1 m=1}
    {XMC_N dynamic C_N odd VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.84 nf=1 m=1}
    {XMC dynamic C even VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.84 nf=1 m=1}
    {XMC_2 dynamic_n C odd VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.84 nf=1 m=1}
    {XMC_N_2 dynamic_n C_N even VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.84 nf=1 m=1}
    {XMPRE_odd odd CLK VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1}
    {XMPRE_even even CLK VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1}
    {.ends}
} \n]

test schematic_cells-1.6 {the odd and even precharge pfets can be left out} -body {
    body [schematic::netlist dom_xor3_dr dom_xor3_dr_x4 [dict merge $xor3 {MPRE_odd {omit 1} MPRE_even {omit 1}}] $out]
} -result [join {
    {.subckt dom_xor3_dr_x4 A A_N B B_N C C_N CLK Y Y_N VPWR VGND VNB}
    {XMPRE dynamic CLK VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1}
    {XMKEEP dynamic Y VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.25 W=0.42 nf=1 m=1}
    {XMPOUT Y dynamic VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 m=1}
    {XMNOUT Y dynamic VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1}
    {XMPRE_Y_N dynamic_n CLK VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1}
    {XMKEEP_Y_N dynamic_n Y_N VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.25 W=0.42 nf=1 m=1}
    {XMPOUT_Y_N Y_N dynamic_n VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 m=1}
    {XMNOUT_Y_N Y_N dynamic_n VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1}
    {XMFOOT foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 m=2}
    {XMA n_a A foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.84 nf=1 m=1}
    {XMA_N n_an A_N foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.84 nf=1 m=1}
    {XMB odd B n_an VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.84 nf=1 m=1}
    {XMB_2 even B n_a VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.84 nf=1 m=1}
    {XMB_N odd B_N n_a VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.84 nf=1 m=1}
    {XMB_N_2 even B_N n_an VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.84 nf=1 m=1}
    {XMC_N dynamic C_N odd VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.84 nf=1 m=1}
    {XMC dynamic C even VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.84 nf=1 m=1}
    {XMC_2 dynamic_n C odd VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.84 nf=1 m=1}
    {XMC_N_2 dynamic_n C_N even VNB sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.84 nf=1 m=1}
    {.ends}
} \n]

# The parallel pair repeats the gates of MA and MB, so each size must land
# on its own line and leave the first pair alone.
test schematic_cells-2.1 {sizes of MA_2 and MB_2 reach their own lines} -body {
    set devices [dict merge $maj3 {
        MA_2  {W 0.5 L 0.3 m 2}
        MB_2  {W 0.6 L 0.35 m 3}
        MPOUT {W 1.0 L 0.15 m 4}
    }]
    set text [body [schematic::netlist dom_maj3 dom_maj3_x4 $devices $out]]
    list [regexp -line {^XMA dynamic A n1 VNB \S+ L=0.25 W=0.84 nf=1 m=1$} $text] \
         [regexp -line {^XMB n1 B foot VNB \S+ L=0.25 W=0.84 nf=1 m=1$} $text] \
         [regexp -line {^XMA_2 n2 A foot VNB \S+ L=0.3 W=0.5 nf=1 m=2$} $text] \
         [regexp -line {^XMB_2 n2 B foot VNB \S+ L=0.35 W=0.6 nf=1 m=3$} $text] \
         [regexp -line {^XMPOUT Y dynamic VPWR VPWR \S+ L=0.15 W=1.0 nf=1 m=4$} $text]
} -result {1 1 1 1 1}

test schematic_cells-3.1 {an instance missing from the template is refused} -body {
    list [catch {schematic::netlist dom_maj3 dom_maj3_bad [dict merge $maj3 {MB_3 {W 0.84}}] $out} message] \
         [string match "*dom_maj3_bad*MB_3*" $message] \
         [file exists [file join $out dom_maj3_bad.spice]] \
         [catch {schematic::netlist dom_ao21 dom_ao21_bad [dict merge $ao21 {MA_2 {W 0.84}}] $out} message] \
         [string match "*dom_ao21_bad*MA_2*" $message] \
         [file exists [file join $out dom_ao21_bad.spice]]
} -result {1 1 0 1 1 0}

file delete -force $out
cleanupTests
