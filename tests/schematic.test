package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen schematic.tcl]

# Fresh folder outside build/
proc tmpdir {tag} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base schematic-test-[pid]-[clock microseconds]-$tag]
    file mkdir $folder
    return $folder
}
set out [tmpdir out]

proc readfile {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Sizes drawn in xschem/dom_and2.sch
set defaults {
    MPRE  {W 0.42 L 0.15 m 1}
    MA    {W 0.84 L 0.15 m 1}
    MB    {W 0.84 L 0.15 m 1}
    MFOOT {W 0.84 L 0.15 m 1}
    MKEEP {W 0.42 L 0.5  m 1}
    MPOUT {W 1.0  L 0.15 m 1}
    MNOUT {W 0.42 L 0.15 m 1}
}

# Netlist without comment lines
proc body {path} {
    set keep {}
    foreach line [split [readfile $path] \n] {
        if {$line eq "" || [string match {\**} $line]} continue
        lappend keep $line
    }
    join $keep \n
}

# Folder entries, hidden ones included
proc entries {folder} {
    set names [glob -nocomplain -tails -directory $folder * .*]
    lsort [lsearch -all -inline -not -regexp $names {^\.\.?$}]
}

test schematic-1.1 {dom_and2_x1 with the default sizes} -body {
    set path [schematic::netlist dom_and2 dom_and2_x1 $defaults $out]
    list [expr {$path eq [file join $out dom_and2_x1.spice]}] [body $path]
} -result [list 1 [join {
    {.subckt dom_and2_x1 A B CLK Y VPWR VGND VNB}
    {XMPRE dynamic CLK VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=1}
    {XMA dynamic A stack VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 m=1}
    {XMB stack B foot VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 m=1}
    {XMFOOT foot CLK VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 m=1}
    {XMKEEP dynamic Y VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 m=1}
    {XMPOUT Y dynamic VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 m=1}
    {XMNOUT Y dynamic VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1}
    {.ends}
} \n]]

test schematic-1.2 {no leftovers in the output folder, no .sch written} -body {
    set folder [tmpdir clean]
    schematic::netlist dom_and2 dom_and2_x1 $defaults $folder
    set files [lsort [glob -nocomplain -tails -directory $folder *]]
    file delete -force $folder
    set files
} -result {dom_and2_x1.spice}

test schematic-2.1 {keeper length and output fingers reach the netlist} -body {
    set devices [dict merge $defaults {
        MKEEP {W 0.42 L 0.9 m 1}
        MPOUT {W 1.0 L 0.15 m 4}
        MNOUT {W 0.42 L 0.15 m 4}
    }]
    set path [schematic::netlist dom_and2 dom_and2_x4 $devices $out]
    set text [readfile $path]
    list [regexp -line {^\.subckt dom_and2_x4 A B CLK Y VPWR VGND VNB$} $text] \
         [regexp -line {^XMKEEP dynamic Y VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.9 W=0.42 nf=1 m=1$} $text] \
         [regexp -line {^XMPOUT Y dynamic VPWR VPWR sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 m=4$} $text] \
         [regexp -line {^XMNOUT Y dynamic VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=4$} $text] \
         [regexp -line {^XMA dynamic A stack VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1 m=1$} $text] \
         [regexp -all -line {^X} $text]
} -result {1 1 1 1 1 7}

test schematic-2.2 {a partial devices dict is refused, since the rest would keep the drawn sizes} -body {
    list [catch {schematic::netlist dom_and2 dom_and2_k {MKEEP {L 1.0}} $out} message] $message
} -result {1 {schematic dom_and2_k: template device MPRE is neither sized nor left out}}

test schematic-3.1 {an unknown instance is refused and writes no netlist} -body {
    set folder [tmpdir unknown]
    set result [list [catch {
        schematic::netlist dom_and2 dom_and2_bad [dict merge $defaults {MZZ {W 1 L 0.15 m 1}}] $folder
    } message] [string match "*dom_and2_bad*MZZ*" $message] [file exists [file join $folder dom_and2_bad.spice]]]
    file delete -force $folder
    set result
} -result {1 1 0}

test schematic-3.2 {a pin or label is not a device} -body {
    list [catch {schematic::netlist dom_and2 dom_and2_bad {p1 {W 1}} $out} message] \
        [string match "*dom_and2_bad*p1*" $message]
} -result {1 1}

test schematic-3.3 {an unknown size key is refused} -body {
    list [catch {schematic::netlist dom_and2 dom_and2_bad {MA {W 1 nf 2}} $out} message] \
        [string match "*dom_and2_bad*nf*" $message]
} -result {1 1}

test schematic-3.4 {a size that is not a positive number is refused} -body {
    list [catch {schematic::netlist dom_and2 dom_and2_bad {MA {W {0.5]; exit}}} $out} message] \
        [string match "*dom_and2_bad*MA*" $message] \
        [catch {schematic::netlist dom_and2 dom_and2_bad {MA {m 1.5}} $out} message] \
        [string match "*dom_and2_bad*MA*" $message]
} -result {1 1 1 1}

test schematic-4.1 {a missing template is refused} -body {
    list [catch {schematic::netlist dom_nosuch dom_nosuch_x1 {} $out} message] \
        [string match "*dom_nosuch_x1*dom_nosuch*" $message] \
        [file exists [file join $out dom_nosuch_x1.spice]]
} -result {1 1 0}

test schematic-4.2 {a missing xschem binary is refused} -setup {
    set saved $schematic::xschem
    set schematic::xschem xschem-not-installed-here
} -body {
    list [catch {schematic::netlist dom_and2 dom_and2_x1 $defaults $out} message] \
        [string match "*dom_and2_x1*xschem*" $message]
} -cleanup {
    set schematic::xschem $saved
} -result {1 1}

test schematic-4.3 {a device that drops out of the netlist is refused} -setup {
    # Template copy with MKEEP ignored
    set templates [tmpdir templates]
    foreach name {dom_and2.sch dom_and2.sym xschemrc} {
        file copy [file join $root xschem $name] $templates
    }
    set sch [file join $templates dom_and2.sch]
    set text [readfile $sch]
    regsub {name=MKEEP\n} $text "name=MKEEP\nspice_ignore=true\n" text
    set channel [open $sch w]
    puts -nonewline $channel $text
    close $channel
    set saved $schematic::xschem_dir
    set schematic::xschem_dir $templates
} -body {
    list [catch {schematic::netlist dom_and2 dom_and2_drop $defaults $out} message] \
        [string match "*dom_and2_drop*6 devices*7*" $message] \
        [file exists [file join $out dom_and2_drop.spice]]
} -cleanup {
    set schematic::xschem_dir $saved
    file delete -force $templates
} -result {1 1 0}

test schematic-4.4 {a template without its symbol is refused} -setup {
    set templates [tmpdir nosymbol]
    foreach name {dom_and2.sch xschemrc} {
        file copy [file join $root xschem $name] $templates
    }
    set saved $schematic::xschem_dir
    set schematic::xschem_dir $templates
} -body {
    list [catch {schematic::netlist dom_and2 dom_and2_x1 $defaults $out} message] \
        [string match "*dom_and2_x1: symbol dom_and2.sym not found*" $message]
} -cleanup {
    set schematic::xschem_dir $saved
    file delete -force $templates
} -result {1 1}

test schematic-5.1 {works with HOME an empty folder and leaves only .xschem there} -setup {
    set savedhome $::env(HOME)
    set home [tmpdir home]
    set ::env(HOME) $home
} -body {
    set path [schematic::netlist dom_and2 dom_and2_x1 $defaults [tmpdir homeout]]
    list [regexp -line {^\.subckt dom_and2_x1 } [readfile $path]] \
        [entries $home] [entries [file join $home .xschem]]
} -cleanup {
    set ::env(HOME) $savedhome
    file delete -force $home [file dirname $path]
} -result {1 .xschem {}}

test schematic-5.2 {cells netlist in parallel into one folder} -body {
    set folder [tmpdir parallel]
    set pipes {}
    foreach drive {x1 x2 x4 x8 x16 x32} {
        set m [string range $drive 1 end]
        set devices [dict merge $defaults [list MPOUT [list W 1.0 L 0.15 m $m]]]
        set script [list source [file join $root gen schematic.tcl]]
        append script \n [list schematic::netlist dom_and2 dom_and2_$drive $devices $folder]
        lappend pipes [open |[list [info nameofexecutable] << $script 2>@1] r]
    }
    set errors {}
    foreach pipe $pipes {
        read $pipe
        if {[catch {close $pipe} message]} {lappend errors $message}
    }
    set found {}
    foreach drive {x1 x2 x4 x8 x16 x32} {
        set m [string range $drive 1 end]
        set text [readfile [file join $folder dom_and2_$drive.spice]]
        lappend found [regexp -line "^XMPOUT Y dynamic VPWR VPWR \\S+ L=0.15 W=1.0 nf=1 m=$m\$" $text]
    }
    set files [llength [glob -directory $folder *]]
    file delete -force $folder
    list $errors $found $files
} -result {{} {1 1 1 1 1 1} 6}

file delete -force $out
cleanupTests
