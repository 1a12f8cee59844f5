proc magic_paint {cell geometry} {
    load $cell -silent
    select top cell
    erase *
    foreach shape [dict get $geometry shapes] {
        lassign $shape layer x1 y1 x2 y2
        box ${x1}um ${y1}um ${x2}um ${y2}um
        paint $layer
    }
    foreach item [dict get $geometry labels] {
        lassign $item text layer x1 y1 x2 y2 port
        box ${x1}um ${y1}um ${x2}um ${y2}um
        label $text c $layer
        if {$port ne {}} {
            lassign $port index class use
            port make $index
            port class $class
            port use $use
        }
    }
    set width [dict get $geometry width]
    set height [dict get $geometry height]
    # FIXED_BBOX is read in lambda (0.01 um) and sets the LEF size
    property FIXED_BBOX [format "0 0 %d %d" [expr {round($width * 100)}] [expr {round($height * 100)}]]
    property LEFclass BLOCK
    select clear
}

proc magic_write {cell mag gds lef} {
    select top cell
    cd [file dirname $mag]
    save $cell
    gds write $gds
    lef write $lef
}
