# Geometry helpers of tyrmatchcells

namespace eval tmc {
    variable shapes {}
    variable labels {}

    # Contacts are painted last, so that they replace the layers they join
    variable paint_order {
        nwell ndiff pdiff psd nsd poly nmoslvt pmoslvt li m1 m2 m3 m4
        ndc pdc psc nsc pc mcon v1 v2 v3
    }
}

# Tell whether a value is a number. String is double accepts NaN, which abs refuses.
proc tmc::IsNumber {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs($value)}}]}
}

# Convert micrometres to internal units, refusing garbled, far or off-grid values
proc tmc::du {um {what "a size"}} {
    if {![tmc::IsNumber $um]} {
        error "tmc: $what must be a number of micrometres, got {$um}"
    }
    set reach [tmc::limit max_coordinate]
    if {abs($um) > $reach} {
        error "tmc: $what of $um um is beyond the library limit of $reach um from the origin"
    }
    set units [expr {$um / [tmc::rule grid]}]
    set rounded [expr {round($units)}]
    if {abs($units - $rounded) > 1e-6} {
        error "tmc: $um um is not on the [tmc::rule grid] um grid"
    }
    return [expr {int($rounded)}]
}

# Return a rule value in internal units
proc tmc::r {key} {
    return [tmc::du [tmc::rule $key]]
}

# Convert internal units back to micrometres
proc tmc::um {units} {
    return [format %.3f [expr {$units * [tmc::rule grid]}]]
}

proc tmc::du_rect {rect {what "a rectangle"}} {
    if {[llength $rect] != 4} {
        error "tmc: $what needs four coordinates, got {$rect}"
    }
    lassign [lmap value $rect {tmc::du $value $what}] x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "tmc: empty rectangle {$rect}"
    }
    return [list $x0 $y0 $x1 $y1]
}

proc tmc::max {args} {
    tcl::mathfunc::max {*}$args
}

proc tmc::min {args} {
    tcl::mathfunc::min {*}$args
}

# Refuse a box in internal units with a side beyond the library limit
proc tmc::CheckSides {what x0 y0 x1 y1} {
    set most [tmc::limit max_side]
    set side [tmc::max [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    if {$side > [tmc::du $most]} {
        error "tmc: $what has a side of [tmc::um $side] um, above the library limit of $most um"
    }
}

# Parse -key value options against defaults. Keys in required must be given,
# and every item of the keys in names must be a name that is not blank.
proc tmc::Options {arguments defaults required {names {}}} {
    if {[llength $arguments] % 2} {
        error "tmc: options must come in pairs: $arguments"
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "tmc: unknown option $key (known: [dict keys $defaults])"
        }
        dict set options $key $value
    }
    foreach key $required {
        if {[string trim [dict get $options $key]] eq ""} {
            error "tmc: option $key is required"
        }
    }
    foreach key $names {
        foreach item [dict get $options $key] {
            if {[string trim $item] eq ""} {
                error "tmc: $key holds an empty name: {[dict get $options $key]}"
            }
        }
    }
    return $options
}

# Start a fresh shape list
proc tmc::Begin {} {
    variable shapes {}
    variable labels {}
}

# Add a rectangle in internal units
proc tmc::Rect {layer x0 y0 x1 y1} {
    variable shapes
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "tmc: internal error, empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    lappend shapes [list $layer $x0 $y0 $x1 $y1]
}

# Add a label on a rectangle in internal units, made a port unless told not to
proc tmc::Label {layer text x0 y0 x1 y1 {port 1}} {
    variable labels
    lappend labels [list $layer $text $x0 $y0 $x1 $y1 $port]
}

proc tmc::Bbox {} {
    variable shapes
    set x0 {}
    foreach shape $shapes {
        lassign $shape layer a b c d
        if {$x0 eq ""} {
            lassign [list $a $b $c $d] x0 y0 x1 y1
        } else {
            set x0 [tmc::min $x0 $a]
            set y0 [tmc::min $y0 $b]
            set x1 [tmc::max $x1 $c]
            set y1 [tmc::max $y1 $d]
        }
    }
    return [list $x0 $y0 $x1 $y1]
}

# Run a body with Magic set to internal units, restoring the caller's settings
proc tmc::InternalUnits {body} {
    set old_units [units]
    set old_snap [snap]
    units internal
    snap internal
    set code [catch {uplevel 1 $body} result options]
    units $old_units
    snap $old_snap
    return -options $options $result
}

# Paint the shape list and labels into the edit cell, moved by dx dy
proc tmc::Paint {dx dy} {
    variable shapes
    variable labels
    variable paint_order
    tmc::CheckGrid
    tmc::InternalUnits {
        foreach layer $paint_order {
            foreach shape $shapes {
                lassign $shape type x0 y0 x1 y1
                if {$type ne $layer} continue
                box values [expr {$x0 + $dx}] [expr {$y0 + $dy}] \
                    [expr {$x1 + $dx}] [expr {$y1 + $dy}]
                paint $type
            }
        }
        foreach label $labels {
            lassign $label layer text x0 y0 x1 y1 port
            box values [expr {$x0 + $dx}] [expr {$y0 + $dy}] \
                [expr {$x1 + $dx}] [expr {$y1 + $dy}]
            label $text c $layer
            if {$port} {
                port make
            }
        }
    }
}

# Keys of a result dict that hold one rectangle, or lists of {name rectangle} pairs
namespace eval tmc {
    variable rect_keys {bbox inner clear}
    variable list_keys {ring diff gates layers sd_tracks gate_tracks sd_bars gate_bars contacts}
}

# Apply a lambda of one rectangle to every rectangle of a result dict
proc tmc::MapRects {result lambda} {
    variable rect_keys
    variable list_keys
    foreach key $rect_keys {
        if {[dict exists $result $key]} {
            dict set result $key [apply $lambda [dict get $result $key]]
        }
    }
    foreach key $list_keys {
        if {[dict exists $result $key]} {
            dict set result $key [lmap item [dict get $result $key] {
                list [lindex $item 0] [apply $lambda [lindex $item 1]]
            }]
        }
    }
    if {[dict exists $result terms]} {
        set terms {}
        dict for {net items} [dict get $result terms] {
            dict set terms $net [lmap item $items {list [lindex $item 0] [apply $lambda [lindex $item 1]]}]
        }
        dict set result terms $terms
    }
    return $result
}

# Apply xcmd to every x coordinate and ycmd to every y coordinate of a result dict
proc tmc::MapResult {result xcmd ycmd} {
    set arguments [list rect [list xcmd $xcmd] [list ycmd $ycmd]]
    set result [tmc::MapRects $result [list $arguments {
        lassign $rect x0 y0 x1 y1
        list [{*}$xcmd $x0] [{*}$ycmd $y0] [{*}$xcmd $x1] [{*}$ycmd $y1]
    } ::tmc]]
    if {[dict exists $result origin]} {
        lassign [dict get $result origin] x y
        dict set result origin [list [{*}$xcmd $x] [{*}$ycmd $y]]
    }
    return $result
}

proc tmc::Add {offset value} {
    expr {$value + $offset}
}

proc tmc::AddUm {offset value} {
    format %.3f [expr {$value + $offset}]
}

# Move a result dict in internal units
proc tmc::ShiftResult {result dx dy} {
    tmc::MapResult $result [list tmc::Add $dx] [list tmc::Add $dy]
}

proc tmc::ResultToUm {result} {
    tmc::MapResult $result tmc::um tmc::um
}

# Translate a returned dict by dx dy micrometres, for an instance moved after placement
proc tmc::translate {result dx dy} {
    tmc::MapResult $result [list tmc::AddUm $dx] [list tmc::AddUm $dy]
}

# Refuse to draw when Magic's internal unit is not the rule grid
proc tmc::CheckGrid {} {
    set unit [cif scale out]
    if {abs($unit - [tmc::rule grid]) > 1e-6} {
        error "tmc: Magic's internal unit is $unit um, the library needs [tmc::rule grid] um\
            (start Magic with the kit's magicrc)"
    }
}

# Draw the shape list into a new cell and place one instance of it in the edit cell.
# The cell's bounding box starts at its own origin and is placed at "at" (internal
# units). The result dict, in local units, comes back in the edit cell's micrometres.
proc tmc::Emit {name properties at result} {
    variable shapes
    if {[string trim $name] eq ""} {
        error "tmc: the cell name is empty"
    }
    tmc::CheckGrid
    if {[llength $shapes] == 0} {
        error "tmc: nothing to draw for $name"
    }
    if {[cellname list exists $name] ne "0"} {
        error "tmc: cell $name exists already; every generator draws a new cell"
    }
    lassign [tmc::Bbox] bx0 by0 bx1 by1
    lassign $at ax ay

    # Clear the selection first, because "cellname list self" names a selected cell
    select clear
    set parent [cellname list self]

    # Draw the new cell
    cellname create $name
    load $name -silent
    tmc::Paint [expr {-$bx0}] [expr {-$by0}]
    dict for {key value} $properties {
        property $key $value
    }

    # Place it in the caller's cell
    load $parent -silent
    tmc::InternalUnits {
        box values $ax $ay $ax $ay
        getcell $name
    }
    set use [lindex [instance list self] 0]
    select clear

    set result [tmc::ShiftResult $result [expr {$ax - $bx0}] [expr {$ay - $by0}]]
    dict set result bbox [list $ax $ay [expr {$ax + $bx1 - $bx0}] [expr {$ay + $by1 - $by0}]]
    dict set result origin [list $ax $ay]
    set result [tmc::ResultToUm $result]
    dict set result cell $name
    dict set result use $use
    return $result
}

# Placement point from an -at option in micrometres
proc tmc::At {at} {
    if {[llength $at] != 2} {
        error "tmc: -at needs {x y}, got {$at}"
    }
    lmap value $at {tmc::du $value -at}
}
