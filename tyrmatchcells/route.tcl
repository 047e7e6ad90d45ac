# Routing between placed primitives

namespace eval tmc {
    variable wire_rule {li1 li_width met1 m1_width met2 m2_width met3 m3_width met4 m4_width}
    variable paint_name {li1 li met1 m1 met2 m2 met3 m3 met4 m4}
}

# Paint a rectangle in micrometres into the edit cell
proc tmc::draw {layer rect} {
    set layer [tmc::PaintName $layer]
    set units [tmc::du_rect [lmap value $rect {tmc::on_grid $value}]]
    tmc::InternalUnits {
        box values {*}$units
        paint $layer
    }
    return [lmap value $units {tmc::um $value}]
}

# Label a port of the edit cell on a rectangle, painted first
proc tmc::pin {layer name index rect} {
    set rect [tmc::draw $layer $rect]
    tmc::InternalUnits {
        box values {*}[tmc::du_rect $rect]
        label $name c [tmc::PaintName $layer]
        port make $index
    }
    return $rect
}

proc tmc::PaintName {layer} {
    variable paint_name
    expr {[dict exists $paint_name $layer] ? [dict get $paint_name $layer] : $layer}
}

# Round a value in micrometres to the grid
proc tmc::on_grid {value} {
    set grid [tmc::rule grid]
    format %.3f [expr {round($value / $grid) * $grid}]
}

# Terminal rectangle of a net in a result dict, the index-th on the layer
proc tmc::term {result net {layer met1} {index 0}} {
    set found [lsearch -all -inline -index 0 [dict get $result terms $net] $layer]
    if {[llength $found] <= $index} {
        error "tmc: [dict get $result cell] has no $layer terminal $index on $net"
    }
    lindex $found $index 1
}

# Bar of a net on one side of a compact row (sd or gate), counted left to right
proc tmc::bar {result side net {index 0}} {
    set found [lsearch -all -inline -index 0 [dict get $result ${side}_bars] $net]
    set found [lsort -real -index {1 0} $found]
    if {$index eq "end"} {
        set index [expr {[llength $found] - 1}]
    }
    if {$index < 0 || [llength $found] <= $index} {
        error "tmc: [dict get $result cell] has no $side bar $index on $net"
    }
    lindex $found $index 1
}

proc tmc::centre {rect} {
    lassign $rect x0 y0 x1 y1
    list [tmc::on_grid [expr {($x0 + $x1) / 2.0}]] [tmc::on_grid [expr {($y0 + $y1) / 2.0}]]
}

proc tmc::span_x {rect} {
    expr {[lindex $rect 2] - [lindex $rect 0]}
}

proc tmc::span_y {rect} {
    expr {[lindex $rect 3] - [lindex $rect 1]}
}

# Box around placed primitives, made symmetric about x = 0 with -axis
proc tmc::bounds {results {mode {}}} {
    if {$mode ni {{} -axis}} {
        error "tmc: bounds takes -axis or nothing, got $mode"
    }
    set boxes [lmap result $results {dict get $result bbox}]
    if {[llength $boxes] == 0} {
        error "tmc: bounds of no primitive"
    }
    set x0 [tmc::min {*}[lmap box $boxes {lindex $box 0}]]
    set y0 [tmc::min {*}[lmap box $boxes {lindex $box 1}]]
    set x1 [tmc::max {*}[lmap box $boxes {lindex $box 2}]]
    set y1 [tmc::max {*}[lmap box $boxes {lindex $box 3}]]
    if {$mode eq "-axis"} {
        set x1 [tmc::max [expr {-$x0}] $x1]
        set x0 [expr {-$x1}]
    }
    list $x0 $y0 $x1 $y1
}

# Move a placed primitive and its result dict
proc tmc::shift {result dx dy} {
    set dx [tmc::on_grid $dx]
    set dy [tmc::on_grid $dy]
    select cell [dict get $result use]
    tmc::InternalUnits {
        move [format %di [tmc::du $dx]] [format %di [tmc::du $dy]]
    }
    select clear
    tmc::translate $result $dx $dy
}

# Move a placed primitive so that its box is centred on x with its bottom at y
proc tmc::place {result x y} {
    lassign [dict get $result bbox] x0 y0 x1
    tmc::shift $result [expr {$x - ($x0 + $x1) / 2.0}] [expr {$y - $y0}]
}

# Turn a placed primitive upside down in its own box
proc tmc::turn_over {result} {
    select cell [dict get $result use]
    upsidedown
    select clear
    lassign [dict get $result bbox] - y0 - y1
    set sum [expr {$y0 + $y1}]
    set result [tmc::MapResult $result tmc::on_grid [list tmc::Mirror $sum]]
    tmc::Normalise $result
}

proc tmc::Mirror {sum y} {
    tmc::on_grid [expr {$sum - $y}]
}

# Put the corners of every rectangle of a result dict back in order
proc tmc::Normalise {result} {
    tmc::MapRects $result {{rect} {
        lassign $rect x0 y0 x1 y1
        list [tmc::min $x0 $x1] [tmc::min $y0 $y1] [tmc::max $x0 $x1] [tmc::max $y0 $y1]
    }}
}

# Box of a via stack centred on a point, large enough for one cut of every
# via from layer from to layer to
proc tmc::ViaBox {from to} {
    variable stack_layers
    set wide 0
    set high 0
    foreach lower [lrange $stack_layers [lsearch $stack_layers $from] [expr {[lsearch $stack_layers $to] - 1}]] {
        lassign [tmc::ViaRules $lower] type border size space below
        set wide [tmc::max $wide [expr {$size + 2 * $border + 2 * $below}]]
        set high [tmc::max $high [expr {$size + 2 * $border}]]
    }
    list [expr {$wide + $wide % 2}] [expr {$high + $high % 2}]
}

# Stack of single vias at a point, from one layer up to another. With -turn
# the box stands upright, for a stack on a vertical wire.
proc tmc::via {x y from to {turn 0}} {
    lassign [tmc::ViaBox $from $to] wide high
    if {$turn} {
        lassign [list $high $wide] wide high
    }
    set x0 [expr {[tmc::du [tmc::on_grid $x]] - $wide / 2}]
    set y0 [expr {[tmc::du [tmc::on_grid $y]] - $high / 2}]
    set box [lmap value [list $x0 $y0 [expr {$x0 + $wide}] [expr {$y0 + $high}]] {tmc::um $value}]
    tmc::via_stack . -from $from -to $to -box $box
}

# Wire of a layer's least width along one axis between two points, its ends
# grown by half a width so that two wires meeting at a point overlap
proc tmc::line {layer x0 y0 x1 y1 {width {}}} {
    variable wire_rule
    if {$width eq ""} {
        set width [tmc::rule [dict get $wire_rule $layer]]
    }
    set half [expr {$width / 2.0}]
    if {abs($x0 - $x1) > 1e-6 && abs($y0 - $y1) > 1e-6} {
        error "tmc: wire from $x0 $y0 to $x1 $y1 is not along one axis"
    }
    tmc::draw $layer [list [expr {[tmc::min $x0 $x1] - $half}] [expr {[tmc::min $y0 $y1] - $half}] \
        [expr {[tmc::max $x0 $x1] + $half}] [expr {[tmc::max $y0 $y1] + $half}]]
}

# Vertical wire on a layer at x between two terminals, each given as
# {layer rect}, with a via stack onto each terminal that is on a lower layer.
# A stack lies along its terminal, so that it stays inside a bar's height.
# Both terminals are checked before anything is drawn.
proc tmc::riser {layer x from to {width {}}} {
    tmc::Join $layer y $x $from $to $width
}

# Horizontal wire on a layer at y between two terminals, the mirror of a riser
proc tmc::runner {layer y from to {width {}}} {
    tmc::Join $layer x $y $from $to $width
}

proc tmc::Join {layer along at from to width} {
    set ends {}
    foreach term [list $from $to] {
        lassign $term term_layer rect
        lassign $rect x0 y0 x1 y1
        lassign [expr {$along eq "y" ? [list $x0 $x1] : [list $y0 $y1]}] low high
        if {$at < $low - 1e-6 || $at > $high + 1e-6} {
            set what [expr {$along eq "y" ? "riser at x" : "runner at y"}]
            error "tmc: $what = $at misses the $term_layer terminal {$rect}"
        }
        lassign [tmc::centre $rect] x y
        lappend ends [expr {$along eq "y" ? $y : $x}]
    }
    foreach term [list $from $to] end $ends {
        lassign $term term_layer rect
        if {$term_layer ne $layer} {
            set turn [expr {[tmc::span_y $rect] > [tmc::span_x $rect] + 1e-6}]
            if {$along eq "y"} {
                tmc::via $at $end $term_layer $layer $turn
            } else {
                tmc::via $end $at $term_layer $layer $turn
            }
        }
    }
    if {$along eq "y"} {
        tmc::line $layer $at [lindex $ends 0] $at [lindex $ends 1] $width
    } else {
        tmc::line $layer [lindex $ends 0] $at [lindex $ends 1] $at $width
    }
}

# Metal 3 riser at x joining metal 2 tracks of a full-width row, each with a
# via 2 across the track's height; returns the riser's rectangle
proc tmc::track_riser {x tracks} {
    set pad [expr {[tmc::rule via2_size] / 2 + [tmc::rule m3_over_via2]}]
    set lip [expr {[tmc::rule m3_over_via2] - [tmc::rule m2_over_via2]}]
    set reach [expr {[tmc::rule via2_size] / 2 + [tmc::rule m2_over_via2_one]}]
    foreach rect $tracks {
        lassign $rect x0 y0 x1 y1
        if {$x - $reach < $x0 - 1e-6 || $x + $reach > $x1 + 1e-6} {
            error "tmc: via 2 at $x does not fit on the track {$rect}"
        }
    }
    set half [expr {$pad - $lip}]
    foreach rect $tracks {
        lassign $rect x0 y0 x1 y1
        tmc::draw v2 [list [expr {$x - $half}] $y0 [expr {$x + $half}] $y1]
        tmc::draw met3 [list [expr {$x - $pad}] [expr {$y0 - $lip}] [expr {$x + $pad}] [expr {$y1 + $lip}]]
    }
    set y0 [tmc::min {*}[lmap rect $tracks {lindex $rect 1}]]
    set y1 [tmc::max {*}[lmap rect $tracks {lindex $rect 3}]]
    tmc::draw met3 [list [expr {$x - $pad}] [expr {$y0 - $lip}] [expr {$x + $pad}] [expr {$y1 + $lip}]]
}

# Value of a key of an entry of a sizes dict, refusing one that is missing
proc tmc::size_of {sizes entry key} {
    if {![dict exists $sizes $entry $key]} {
        error "the sizes have no $key for $entry"
    }
    dict get $sizes $entry $key
}

# Stretch a terminal rectangle along x to reach x, painting the added part
proc tmc::reach {layer rect x} {
    lassign $rect x0 y0 x1 y1
    set rect [list [tmc::min $x0 $x] $y0 [tmc::max $x1 $x] $y1]
    tmc::draw $layer $rect
}

# Tie the dummy gate pads of a compact pair, on the off net, to its ring: the
# first and last pads to the left and right sides, and the pads between the
# pieces of a split pair up to the top side
proc tmc::tie_dummies {ring pair off} {
    set count [llength [lsearch -all -index 0 [dict get $pair gate_bars] $off]]
    if {$count < 2} {
        error "tmc: [dict get $pair cell] has $count pads on $off, not the two end dummies of a pair"
    }
    tmc::tie $ring [tmc::bar $pair gate $off 0] left
    tmc::tie $ring [tmc::bar $pair gate $off end] right
    for {set index 1} {$index < $count - 1} {incr index} {
        tmc::tie $ring [tmc::bar $pair gate $off $index] top
    }
}

# Tie a metal 1 terminal to one side of a ring with a metal 1 strap over the
# terminal's height (left, right) or width (bottom, top). The strap spans the
# terminal and the ring's side, so the terminal may lie inside or outside.
proc tmc::tie {ring rect side} {
    set index [dict get {bottom 0 top 1 left 2 right 3} $side]
    lassign [lindex [dict get $ring ring] $index 1] rx0 ry0 rx1 ry1
    lassign $rect x0 y0 x1 y1
    if {$side in {left right}} {
        tmc::draw met1 [list [tmc::min $x0 $rx0] $y0 [tmc::max $x1 $rx1] $y1]
    } else {
        tmc::draw met1 [list $x0 [tmc::min $y0 $ry0] $x1 [tmc::max $y1 $ry1]]
    }
}
