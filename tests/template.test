package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root gen generate.tcl]
source [file join $root gen layout domino.tcl]
set cases [file join $root tests cases]

proc geometry {drive {ratio 0.3}} {
    layout::domino [cells::plan dom_and2_$drive [list function and2 drive $drive keeper_ratio $ratio]]
}

# Shapes other than the rails, straps and n-well stay inside the cell
proc strays {geometry} {
    set width [dict get $geometry width]
    set strays {}
    foreach shape [dict get $geometry shapes] {
        lassign $shape layer x1 y1 x2 y2
        if {$x1 < -1e-9 || $x2 > $width + 1e-9} {
            lappend strays $shape
        } elseif {$layer ni {met1 li mcon} && ($y1 < -1e-9 || $y2 > $template::pitch + 1e-9)} {
            lappend strays $shape
        }
    }
    return $strays
}

# NUMBERS
test template-1.1 {twelve tracks make the bit pitch} -body {
    expr {$template::tracks * $template::track}
} -result $template::pitch

test template-1.2 {column centres and edges} -body {
    list [template::column_centre 0] [template::column_centre 3] [template::column_edge 2]
} -result {0.23 1.61 0.92}

test template-1.3 {a width of whole columns} -body {
    template::columns 3.22
} -result 7

test template-1.4 {a width off the column grid is refused} -body {
    template::columns 3.3
} -returnCodes error -result {width 3.3 um is not a whole number of 0.46 um columns}

# DRAWN CELLS
foreach {drive columns} {x1 7 x2 8 x4 13} {
    test template-2.$drive "dom_and2_$drive is one pitch tall and $columns columns wide" -body {
        set geometry [geometry $drive]
        list [dict get $geometry height] [template::columns [dict get $geometry width]] [strays $geometry]
    } -result [list 4.08 $columns {}]

    test template-3.$drive "committed LEF of dom_and2_$drive" -body {
        generate::check_size [file join $root lef dom_and2_$drive.lef]
    } -result [list [format %.3f [expr {$columns * 0.46}]] 4.080]
}

# The width is set by the longer of the nfet and pfet strips
test template-4.1 {a short keeper leaves the nfet strip the longer} -body {
    dict get [geometry x1 0.3] width
} -result 3.22

test template-4.2 {a long keeper makes the pfet strip the longer} -body {
    dict get [geometry x1 0.05] width
} -result 4.14

test template-4.3 {long keeper shapes stay inside the cell} -body {
    strays [geometry x4 0.05]
} -result {}

# LEF SIZE
test size-1.1 {a LEF on the grid passes} -body {
    generate::check_size [file join $cases on_grid.lef]
} -result {3.220 4.080}

test size-1.2 {a LEF off the column grid is refused} -body {
    generate::check_size [file join $cases off_grid.lef]
} -returnCodes error -match glob -result {*off_grid.lef: width 3.300 um is not a whole number of 0.46 um columns}

test size-1.3 {a LEF short of the bit pitch is refused} -body {
    generate::check_size [file join $cases short.lef]
} -returnCodes error -match glob -result {*short.lef: height 4.000 um is not the bit pitch 4.08 um}

test size-1.4 {a LEF with no SIZE is refused} -body {
    generate::check_size [file join $cases no_size.lef]
} -returnCodes error -match glob -result {*no_size.lef: no SIZE line}

cleanupTests
