# SLICE TEMPLATE
# Every leaf cell and slice is drawn against these numbers, in microns.

namespace eval template {
    variable track       0.34
    variable tracks      12
    variable pitch       4.08          ;# cell height, 12 tracks
    variable column      0.46          ;# cell widths are whole columns
    variable rail_width  0.48          ;# met1, centred on the top and bottom edges
    variable vnb_width   0.48          ;# met2 true-ground strap
    variable vnb_centre  0.68          ;# strap centre above the VGND edge
    variable well_bottom 2.04          ;# n-well from here to the top edge
    variable least_width 0.42          ;# no device is drawn narrower
    variable pin_layer   li
    variable slice_pin_layer met2
    variable grid        0.005         ;# manufacturing grid
}

proc template::column_centre {index} {
    variable column
    return [expr {$column * $index + $column / 2.0}]
}

proc template::column_edge {index} {
    variable column
    return [expr {$column * $index}]
}

# Width in whole columns, or an error for a width off the column grid
proc template::columns {width} {
    variable column
    set count [expr {round($width / $column)}]
    if {$count < 1 || abs($count * $column - $width) > 1e-6} {
        error "width $width um is not a whole number of $column um columns"
    }
    return $count
}

proc template::snap {value} {
    variable grid
    return [expr {double([format %.4f [expr {round($value / $grid) * $grid}]])}]
}
