namespace eval libread {
    variable files [dict create]   ;# path -> stamp, text, header and parsed cells

    # A query within this fraction of an index value is taken as that grid
    # point. The kit prints one axis with different roundings in its delay and
    # power tables (0.1224740 against 0.1224745 ns), which this absorbs.
    variable grid_tolerance 1e-5

    # The table entry that the Verilog models and the datasheets quote, a
    # point of every slew axis and of every drive's load axis
    variable quote_slew 0.122474     ;# ns
    variable quote_load 0.0034085    ;# pF

    variable slew_axes {input_net_transition input_transition_time related_pin_transition}
    variable load_axes {total_output_net_capacitance}

    variable token_pattern {/\*(?:[^*]|\*+[^*/])*\*+/|"(?:[^"\\]|\\.)*"|\\[ \t\r]*\n|[-+\w.!&|'\[\]]+|[(){}:;,]|\s+|.}
}

# FILE TEXT
# A file is read once and read again only when its size or time changes.
proc libread::text {path} {
    variable files
    set key [file normalize $path]
    if {![file isfile $key]} {
        error "$path: no such Liberty file"
    }
    set stamp [list [file mtime $key] [file size $key]]
    if {![dict exists $files $key] || [dict get $files $key stamp] ne $stamp} {
        set in [open $key]
        set contents [read $in]
        close $in
        dict set files $key [dict create stamp $stamp text $contents cells [dict create]]
    }
    return [dict get $files $key text]
}

proc libread::line_of {text offset} {
    return [expr {[regexp -all \n [string range $text 0 [expr {$offset - 1}]]] + 1}]
}

# TOKENS
# Each token is {kind value offset}, kind one of word, string, punct.
proc libread::tokens {path text {base 0}} {
    variable token_pattern
    set tokens {}
    foreach range [regexp -all -inline -indices -- $token_pattern $text] {
        lassign $range first last
        set token [string range $text $first $last]
        set lead [string index $token 0]
        if {[string is space $lead]} {
            continue
        }
        if {$lead eq "/" && [string length $token] > 1} {
            continue
        }
        if {$lead eq "\\" && [string length $token] > 1} {
            continue
        }
        if {$lead eq "\"" && [string length $token] > 1} {
            lappend tokens [list string [string range $token 1 end-1] [expr {$base + $first}]]
        } elseif {$token in {( ) \{ \} : ; ,}} {
            lappend tokens [list punct $token [expr {$base + $first}]]
        } elseif {[regexp {^[-+\w.!&|'\[\]]+$} $token]} {
            lappend tokens [list word $token [expr {$base + $first}]]
        } else {
            set whole [text $path]
            error "$path:[line_of $whole [expr {$base + $first}]]: unparsed text '$token'"
        }
    }
    return $tokens
}

# PARSER
# A group is a dict: type, args, attributes (name -> value), complex (a list
# of {name args}), groups (a list of groups) and offset.
proc libread::parse {path text base} {
    set tokens [tokens $path $text $base]
    set position 0
    set group [statement $path $tokens position]
    if {[dict get $group kind] ne "group"} {
        fail $path $tokens 0 "expected a group"
    }
    if {$position < [llength $tokens]} {
        fail $path $tokens $position "text after the end of the [dict get $group type] group"
    }
    return [dict remove $group kind]
}

proc libread::fail {path tokens position message} {
    set whole [text $path]
    if {$position < [llength $tokens]} {
        set token [lindex $tokens $position]
        error "$path:[line_of $whole [lindex $token 2]]: $message at '[lindex $token 1]'"
    }
    error "$path: $message at the end of the text"
}

proc libread::punct_at {tokens position mark} {
    set token [lindex $tokens $position]
    return [expr {[lindex $token 0] eq "punct" && [lindex $token 1] eq $mark}]
}

proc libread::expect {path tokens positionVar values} {
    upvar 1 $positionVar position
    set token [lindex $tokens $position]
    if {[lindex $token 0] ne "punct" || [lindex $token 1] ni $values} {
        fail $path $tokens $position "expected [join $values { or }]"
    }
    incr position
    return [lindex $token 1]
}

proc libread::value {path tokens positionVar} {
    upvar 1 $positionVar position
    set token [lindex $tokens $position]
    if {[lindex $token 0] ni {word string}} {
        fail $path $tokens $position "expected a value"
    }
    incr position
    return [lindex $token 1]
}

# One attribute or group, returned with its kind
proc libread::statement {path tokens positionVar} {
    upvar 1 $positionVar position
    set token [lindex $tokens $position]
    if {[lindex $token 0] ne "word"} {
        fail $path $tokens $position "expected an attribute or group name"
    }
    set name [lindex $token 1]
    set offset [lindex $token 2]
    incr position

    if {[expect $path $tokens position {: (}] eq ":"} {
        set value [value $path $tokens position]
        expect $path $tokens position {;}
        return [list kind simple name $name value $value]
    }

    set args {}
    if {[punct_at $tokens $position )]} {
        incr position
    } else {
        while 1 {
            lappend args [value $path $tokens position]
            if {[expect $path $tokens position {, )}] eq ")"} break
        }
    }
    if {[expect $path $tokens position {; \{}] eq ";"} {
        return [list kind complex name $name args $args]
    }

    set group [dict create kind group type $name args $args attributes [dict create] \
        complex {} groups {} offset $offset]
    while {![punct_at $tokens $position "\}"]} {
        if {$position >= [llength $tokens]} {
            fail $path $tokens $position "unclosed $name group"
        }
        set start $position
        set item [statement $path $tokens position]
        switch -- [dict get $item kind] {
            simple {
                set key [dict get $item name]
                if {[dict exists $group attributes $key]} {
                    fail $path $tokens $start "attribute $key given twice in one $name group"
                }
                dict set group attributes $key [dict get $item value]
            }
            complex {
                dict lappend group complex [list [dict get $item name] [dict get $item args]]
            }
            group {
                dict lappend group groups [dict remove $item kind]
            }
        }
    }
    incr position
    return $group
}

# GROUP ACCESS
proc libread::children {group type} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type} {
            lappend found $child
        }
    }
    return $found
}

proc libread::complex_args {group name} {
    set found {}
    foreach item [dict get $group complex] {
        if {[lindex $item 0] eq $name} {
            lappend found [lindex $item 1]
        }
    }
    return $found
}

# Decimal numbers only, so that nan, inf and hexadecimal are refused
proc libread::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc libread::number {path where value} {
    if {![is_number $value]} {
        error "$path: $where: '$value' is not a number"
    }
    return [expr {double($value)}]
}

# LIBRARY HEADER
# Everything before the first cell group, closed, parsed as the library
proc libread::library {path} {
    variable files
    set contents [text $path]
    set key [file normalize $path]
    if {[dict exists $files $key header]} {
        return [dict get $files $key header]
    }
    set opening [regexp -all {\{} $contents]
    set closing [regexp -all {\}} $contents]
    if {$opening != $closing} {
        error "$path: $opening opening and $closing closing braces"
    }
    if {[regexp -indices {\mcell\s*\(} $contents found]} {
        set head "[string range $contents 0 [expr {[lindex $found 0] - 1}]]\}"
    } else {
        set head $contents
    }
    set header [parse $path $head 0]
    if {[dict get $header type] ne "library"} {
        error "$path: the file does not begin with a library group"
    }
    dict set files $key header $header
    return $header
}

proc libread::library_attribute {path name} {
    set header [library $path]
    if {![dict exists $header attributes $name]} {
        error "$path: library has no $name"
    }
    return [dict get $header attributes $name]
}

proc libread::units {path} {
    set header [library $path]
    set units [dict create]
    foreach name {time_unit leakage_power_unit voltage_unit} {
        dict set units $name [library_attribute $path $name]
    }
    set load [complex_args $header capacitive_load_unit]
    if {[llength $load] != 1 || [llength [lindex $load 0]] != 2} {
        error "$path: library has no capacitive_load_unit"
    }
    dict set units capacitive_load_unit [lindex $load 0]
    return $units
}

# The default operating conditions, or the only ones if no default is named
proc libread::operating_conditions {path} {
    set header [library $path]
    set groups [children $header operating_conditions]
    if {[dict exists $header attributes default_operating_conditions]} {
        set name [dict get $header attributes default_operating_conditions]
    } elseif {[llength $groups] == 1} {
        set name [lindex [dict get [lindex $groups 0] args] 0]
    } else {
        error "$path: no default_operating_conditions and [llength $groups] operating_conditions groups"
    }
    foreach group $groups {
        if {[lindex [dict get $group args] 0] ne $name} continue
        set conditions [dict create name $name]
        foreach key {process voltage temperature} {
            if {![dict exists $group attributes $key]} {
                error "$path: operating_conditions $name has no $key"
            }
            dict set conditions $key [number $path "operating_conditions $name $key" \
                [dict get $group attributes $key]]
        }
        return $conditions
    }
    error "$path: no operating_conditions group named $name"
}

proc libread::template {path name} {
    set header [library $path]
    foreach type {lu_table_template power_lut_template} {
        foreach group [children $header $type] {
            if {[lindex [dict get $group args] 0] eq $name} {
                return $group
            }
        }
    }
    error "$path: no table template named $name"
}

# CELLS
# A cell group is cut out of the file by brace matching and parsed alone,
# so a 12 MB kit library costs one search rather than a full parse.
proc libread::cell {path name} {
    variable files
    set contents [text $path]
    set key [file normalize $path]
    if {[dict exists $files $key cells $name]} {
        return [dict get $files $key cells $name]
    }
    library $path

    set quoted [regsub -all {[][\\.*+?(){}|^$]} $name {\\&}]
    set pattern "\\mcell\\s*\\(\\s*\"?$quoted\"?\\s*\\)\\s*\\x7b"
    if {![regexp -indices -- $pattern $contents found]} {
        error "$path: no cell $name"
    }
    lassign $found start open
    set close [closing_brace $path $contents $open]
    if {[regexp -start [expr {$close + 1}] -- $pattern $contents]} {
        error "$path: cell $name is defined twice"
    }
    set group [parse $path [string range $contents $start $close] $start]
    dict set files $key cells $name $group
    return $group
}

proc libread::closing_brace {path contents open} {
    set depth 0
    set position $open
    while {[regexp -indices -start $position -- {[{}"]|/\*} $contents found]} {
        set at [lindex $found 0]
        switch -- [string index $contents $at] {
            "\{" {
                incr depth
                set position [expr {$at + 1}]
            }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return $at
                }
                set position [expr {$at + 1}]
            }
            "\"" {
                set end [string first "\"" $contents [expr {$at + 1}]]
                if {$end < 0} break
                set position [expr {$end + 1}]
            }
            default {
                set end [string first "*/" $contents [expr {$at + 2}]]
                if {$end < 0} break
                set position [expr {$end + 2}]
            }
        }
    }
    error "$path:[line_of $contents $open]: group is never closed"
}

proc libread::cell_attribute {path cell name} {
    set group [libread::cell $path $cell]
    if {![dict exists $group attributes $name]} {
        error "$path: cell $cell has no $name"
    }
    return [dict get $group attributes $name]
}

proc libread::area {path cell} {
    return [number $path "cell $cell area" [cell_attribute $path $cell area]]
}

proc libread::cell_leakage {path cell} {
    return [number $path "cell $cell cell_leakage_power" [cell_attribute $path $cell cell_leakage_power]]
}

# Leakage of each state as a list of condition and value
proc libread::leakage_states {path cell} {
    set states {}
    foreach group [children [libread::cell $path $cell] leakage_power] {
        if {![dict exists $group attributes value]} {
            error "$path: cell $cell has a leakage_power group with no value"
        }
        set when [expr {[dict exists $group attributes when] ? [dict get $group attributes when] : ""}]
        lappend states $when [number $path "cell $cell leakage_power $when" [dict get $group attributes value]]
    }
    if {![llength $states]} {
        error "$path: cell $cell has no leakage_power group"
    }
    return $states
}

# PINS
proc libread::pins {path cell} {
    set names {}
    foreach group [children [libread::cell $path $cell] pin] {
        foreach name [dict get $group args] {
            lappend names {*}[split $name ", "]
        }
    }
    return [lsearch -all -inline -not -exact $names ""]
}

# Supply pins as a list of name and pg_type
proc libread::supply_pins {path cell} {
    set supplies {}
    foreach group [children [libread::cell $path $cell] pg_pin] {
        set name [lindex [dict get $group args] 0]
        if {![dict exists $group attributes pg_type]} {
            error "$path: cell $cell pg_pin $name has no pg_type"
        }
        lappend supplies $name [dict get $group attributes pg_type]
    }
    return $supplies
}

proc libread::pin {path cell pin} {
    foreach group [children [libread::cell $path $cell] pin] {
        foreach name [dict get $group args] {
            if {$pin in [split $name ", "]} {
                return $group
            }
        }
    }
    error "$path: cell $cell has no pin $pin"
}

proc libread::pin_attribute {path cell pin name} {
    set group [libread::pin $path $cell $pin]
    if {![dict exists $group attributes $name]} {
        error "$path: cell $cell pin $pin has no $name"
    }
    return [dict get $group attributes $name]
}

proc libread::direction {path cell pin} {
    set direction [pin_attribute $path $cell $pin direction]
    if {$direction ni {input output inout internal}} {
        error "$path: cell $cell pin $pin has an unknown direction '$direction'"
    }
    return $direction
}

proc libread::capacitance {path cell pin} {
    return [number $path "cell $cell pin $pin capacitance" [pin_attribute $path $cell $pin capacitance]]
}

# TABLES
# The one group of the given type on the pin whose related_pin holds
# related (an empty related takes the group with no related_pin) and which
# holds the named table. A timing_type, when given, must match as well.
proc libread::arc_table {path cell pin related type name {timing_type ""}} {
    set where "cell $cell pin $pin"
    set arcs {}
    foreach group [children [libread::pin $path $cell $pin] $type] {
        set pins [expr {[dict exists $group attributes related_pin] \
            ? [dict get $group attributes related_pin] : ""}]
        if {$timing_type ne "" && (![dict exists $group attributes timing_type]
                || [dict get $group attributes timing_type] ne $timing_type)} {
            continue
        }
        if {($related eq "" && $pins eq "") || ($related ne "" && $related in $pins)} {
            lappend arcs $group
        }
    }
    set from [expr {$related eq "" ? "with no related pin" : "from $related"}]
    set kind [string trim "$timing_type $type"]
    if {![llength $arcs]} {
        error "$path: $where has no $kind group $from"
    }
    set tables {}
    foreach arc $arcs {
        lappend tables {*}[children $arc $name]
    }
    if {![llength $tables]} {
        error "$path: $where $kind $from has no $name table"
    }
    if {[llength $tables] > 1} {
        error "$path: $where $kind $from has [llength $tables] $name tables"
    }
    return [table $path "$where $kind $from $name" [lindex $tables 0]]
}

proc libread::timing_table {path cell pin related name {timing_type ""}} {
    return [arc_table $path $cell $pin $related timing $name $timing_type]
}

proc libread::power_table {path cell pin related name} {
    return [arc_table $path $cell $pin $related internal_power $name]
}

# A table as a dict: source (file and place, for messages), axes (variable
# names), index (one list per axis) and values (a list of rows)
proc libread::table {path where group} {
    set source "$path: $where"
    set name [lindex [dict get $group args] 0]
    set values [complex_args $group values]
    if {[llength $values] != 1} {
        error "$source: [llength $values] values attributes"
    }
    set rows {}
    foreach text [lindex $values 0] {
        set row {}
        foreach entry [split $text ,] {
            set entry [string trim $entry]
            if {![is_number $entry]} {
                error "$source: non-numeric entry '$entry'"
            }
            lappend row [expr {double($entry)}]
        }
        lappend rows $row
    }

    if {$name eq "scalar"} {
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != 1} {
            error "$source: a scalar table must hold one entry"
        }
        return [dict create source $source axes {} index {} values $rows]
    }

    set template [template $path $name]
    set axes {}
    set index {}
    foreach number {1 2 3} {
        set variable variable_$number
        if {![dict exists $template attributes $variable]} break
        lappend axes [dict get $template attributes $variable]
        set own [complex_args $group index_$number]
        if {![llength $own]} {
            set own [complex_args $template index_$number]
        }
        if {[llength $own] != 1 || [llength [lindex $own 0]] != 1} {
            error "$source: no single index_$number in the table or its template $name"
        }
        set points {}
        foreach entry [split [lindex $own 0 0] ,] {
            set entry [string trim $entry]
            if {![is_number $entry]} {
                error "$source: non-numeric index_$number entry '$entry'"
            }
            lappend points [expr {double($entry)}]
        }
        foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
            if {$high <= $low} {
                error "$source: index_$number is not increasing"
            }
        }
        lappend index $points
    }

    switch -- [llength $axes] {
        1 {
            if {[llength $rows] != 1} {
                error "$source: a table of one axis must hold one values row, not [llength $rows]"
            }
        }
        2 {
            if {[llength $rows] != [llength [lindex $index 0]]} {
                error "$source: [llength $rows] values rows for [llength [lindex $index 0]] index_1 points"
            }
        }
        default {
            error "$source: template $name has [llength $axes] axes, only one or two are read"
        }
    }
    set width [llength [lindex $index end]]
    set number 0
    foreach row $rows {
        incr number
        if {[llength $row] != $width} {
            error "$source: values row $number has [llength $row] entries for $width index_[llength $axes] points"
        }
    }
    return [dict create source $source axes $axes index $index values $rows]
}

# LOOKUP
# Position of x on one axis: {lower upper weight}, with lower equal to upper
# at a grid point
proc libread::segment {source label unit points x} {
    variable grid_tolerance
    set count [llength $points]
    for {set i 0} {$i < $count} {incr i} {
        set point [lindex $points $i]
        if {abs($x - $point) <= $grid_tolerance * max(abs($point), 1e-12)} {
            return [list $i $i 0.0]
        }
    }
    for {set i 0} {$i < $count - 1} {incr i} {
        set low [lindex $points $i]
        set high [lindex $points $i+1]
        if {$x > $low && $x < $high} {
            return [list $i [expr {$i + 1}] [expr {($x - $low) / ($high - $low)}]]
        }
    }
    error "$source: $label $x $unit is outside the table ([lindex $points 0] to [lindex $points end])"
}

# Value at a slew and load as a dict: value, and grid (1 at a table point)
proc libread::point {table slew load} {
    variable slew_axes
    variable load_axes
    set source [dict get $table source]
    set values [dict get $table values]
    if {![llength [dict get $table axes]]} {
        return [dict create value [lindex $values 0 0] grid 1]
    }

    set segments {}
    foreach axis [dict get $table axes] points [dict get $table index] {
        if {$axis in $slew_axes} {
            lappend segments [segment $source slew ns $points $slew]
        } elseif {$axis in $load_axes} {
            lappend segments [segment $source load pF $points $load]
        } else {
            error "$source: axis $axis is neither a slew nor a load"
        }
    }

    if {[llength $segments] == 1} {
        lassign [lindex $segments 0] low high weight
        set row [lindex $values 0]
        set value [expr {(1 - $weight) * [lindex $row $low] + $weight * [lindex $row $high]}]
        return [dict create value $value grid [expr {$low == $high}]]
    }
    lassign [lindex $segments 0] row_low row_high row_weight
    lassign [lindex $segments 1] column_low column_high column_weight
    set value 0.0
    foreach row [list $row_low $row_high] row_share [list [expr {1 - $row_weight}] $row_weight] {
        foreach column [list $column_low $column_high] column_share [list [expr {1 - $column_weight}] $column_weight] {
            set value [expr {$value + $row_share * $column_share * [lindex $values $row $column]}]
        }
    }
    set grid [expr {$row_low == $row_high && $column_low == $column_high}]
    if {$grid} {
        set value [lindex $values $row_low $column_low]
    }
    return [dict create value $value grid $grid]
}

proc libread::lookup {table slew load} {
    return [dict get [point $table $slew $load] value]
}
