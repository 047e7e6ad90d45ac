# Editing of saved .mag files
# The planted layout faults damage a copy's built layout with these, and the
# layout check's test cases cut their saved rings.

namespace eval mag {}

# Read a leaf cell's .mag into its header, its paint by layer in file order,
# and the rest from the first section that is not paint. The paint is kept in
# Magic's internal units of 5 nm. A file without a magscale line is in lambda
# units of 10 nm.
proc mag::read {path} {
    if {![file readable $path]} {
        error "cannot read $path; run make first"
    }
    set handle [open $path]
    set lines [split [string trimright [::read $handle] \n] \n]
    close $handle
    set head {}
    set paint {}
    set tail {}
    set section ""
    set scale 2
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line -> up down]} {
            if {(2 * $up) % $down} {
                error "$path: can't edit a layout with magscale $up $down"
            }
            set scale [expr {2 * $up / $down}]
            continue
        }
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            if {$name in {labels properties end} || [llength $tail]} {
                lappend tail $line
                set section ""
                continue
            }
            set section $name
            dict set paint $section {}
            continue
        }
        if {[llength $tail]} {
            lappend tail $line
        } elseif {$section eq ""} {
            lappend head $line
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            dict lappend paint $section [lmap value [list $x0 $y0 $x1 $y1] {expr {$value * $scale}}]
        } else {
            error "$path: can't edit the line '$line'"
        }
    }
    if {[lindex $tail end] ne "<< end >>"} {
        error "$path does not end with << end >>"
    }
    dict create head $head paint $paint tail $tail
}

# Write a cell back in internal units
proc mag::write {path mag} {
    set handle [open $path w]
    foreach line [dict get $mag head] {
        puts $handle $line
        if {[regexp {^tech } $line]} {
            puts $handle "magscale 1 2"
        }
    }
    dict for {layer rects} [dict get $mag paint] {
        if {[llength $rects] == 0} {
            continue
        }
        puts $handle "<< $layer >>"
        foreach rect $rects {
            puts $handle "rect [join $rect]"
        }
    }
    foreach line [dict get $mag tail] {
        puts $handle $line
    }
    close $handle
}

proc mag::rects {mag layer} {
    if {![dict exists $mag paint $layer]} {
        return {}
    }
    dict get $mag paint $layer
}

# Remove a window from a list of rectangles, splitting those that cross it
proc mag::clip {rects window} {
    lassign $window wx0 wy0 wx1 wy1
    set kept {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$x1 <= $wx0 || $x0 >= $wx1 || $y1 <= $wy0 || $y0 >= $wy1} {
            lappend kept $rect
            continue
        }
        if {$y0 < $wy0} {
            lappend kept [list $x0 $y0 $x1 $wy0]
        }
        if {$y1 > $wy1} {
            lappend kept [list $x0 $wy1 $x1 $y1]
        }
        set my0 [expr {max($y0, $wy0)}]
        set my1 [expr {min($y1, $wy1)}]
        if {$x0 < $wx0} {
            lappend kept [list $x0 $my0 $wx0 $my1]
        }
        if {$x1 > $wx1} {
            lappend kept [list $wx1 $my0 $x1 $my1]
        }
    }
    return $kept
}

# Clip a window out of the given layers of a cell
proc mag::cut {mag layers window} {
    foreach layer $layers {
        if {[dict exists $mag paint $layer]} {
            dict set mag paint $layer [mag::clip [dict get $mag paint $layer] $window]
        }
    }
    return $mag
}

proc mag::add {mag layer rect} {
    set rects [mag::rects $mag $layer]
    lappend rects $rect
    dict set mag paint $layer $rects
    return $mag
}

proc mag::bbox {rects} {
    lassign [lindex $rects 0] x0 y0 x1 y1
    foreach rect $rects {
        lassign $rect a b c d
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }
    list $x0 $y0 $x1 $y1
}
