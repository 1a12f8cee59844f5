namespace eval layout {
    variable shapes {}
    variable labels {}

    # RULES USED BY THE PRIMITIVES
    variable cut      0.17
    variable pad_side 0.05
    variable pad_end  0.08
    variable li_end   0.08
    variable spacing  {li 0.17 met1 0.14 met2 0.14}
}

# Shapes carry the net they belong to, or "" where no spacing is checked
proc layout::rect {layer x1 y1 x2 y2 {net ""}} {
    variable shapes
    lappend shapes [list $layer \
        [template::snap $x1] [template::snap $y1] \
        [template::snap $x2] [template::snap $y2] $net]
}

proc layout::label {text layer x1 y1 x2 y2 {port {}}} {
    variable labels
    lappend labels [list $text $layer \
        [template::snap $x1] [template::snap $y1] \
        [template::snap $x2] [template::snap $y2] $port]
}

# Contact of one cut width centred on x, spanning y1 to y2, with its li
proc layout::diff_contact {type x y1 y2 net} {
    variable cut
    variable li_end
    set half [expr {$cut / 2.0}]
    rect $type [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    rect li [expr {$x - $half}] [expr {$y1 - $li_end}] [expr {$x + $half}] [expr {$y2 + $li_end}] $net
}

# Poly pad with its contact and li, cut centred on x
proc layout::poly_contact {x cut_span net} {
    variable cut
    variable pad_side
    variable pad_end
    lassign $cut_span y1 y2
    set half [expr {$cut / 2.0}]
    rect poly [expr {$x - $half - $pad_side}] [expr {$y1 - $pad_end}] \
        [expr {$x + $half + $pad_side}] [expr {$y2 + $pad_end}]
    rect pc [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    rect li [expr {$x - $half}] [expr {$y1 - $pad_end}] [expr {$x + $half}] [expr {$y2 + $pad_end}] $net
}

proc layout::via_stack {x y1 y2 net} {
    variable cut
    set half [expr {$cut / 2.0}]
    rect mcon [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    rect met1 [expr {$x - $half - 0.03}] [expr {$y1 - 0.06}] [expr {$x + $half + 0.03}] [expr {$y2 + 0.06}] $net
}

# SPACING
# Distance between two rectangles, zero where they touch or overlap
proc layout::distance {first second} {
    lassign $first a1 b1 a2 b2
    lassign $second c1 d1 c2 d2
    set dx [expr {max(0.0, max($c1 - $a2, $a1 - $c2))}]
    set dy [expr {max(0.0, max($d1 - $b2, $b1 - $d2))}]
    return [expr {sqrt($dx * $dx + $dy * $dy)}]
}

# Pairs of shapes of different nets on li, met1 or met2 that are closer
# than the layer's spacing. Only the new shapes are checked against the rest.
proc layout::conflicts {fixed new} {
    variable spacing
    set found {}
    foreach shape $new {
        lassign $shape layer x1 y1 x2 y2 net
        if {$net eq "" || ![dict exists $spacing $layer]} continue
        set rule [expr {[dict get $spacing $layer] - 1e-6}]
        foreach other [concat $fixed $new] {
            lassign $other other_layer u1 v1 u2 v2 other_net
            if {$other_layer ne $layer || $other_net eq "" || $other_net eq $net} continue
            if {$u1 - $x2 >= $rule || $x1 - $u2 >= $rule || $v1 - $y2 >= $rule || $y1 - $v2 >= $rule} continue
            if {[distance [list $x1 $y1 $x2 $y2] [list $u1 $v1 $u2 $v2]] < $rule} {
                lappend found [list $shape $other]
            }
        }
    }
    return $found
}

# Shapes that a script draws, taken back out of the cell's list, so that a
# place can be tried and dropped
proc layout::capture {script} {
    variable shapes
    set mark [llength $shapes]
    uplevel 1 $script
    set drawn [lrange $shapes $mark end]
    set shapes [lrange $shapes 0 [expr {$mark - 1}]]
    return $drawn
}
