# Deliberate test bug: swapped_unit
# Swaps the first A unit and the first B unit of the input pair in its built
# layout (build/layout/sa_input.mag) of a copy of the project, so that the row
# reads D BB AA BB AA D with the same gate count and good dummies. The layout
# check must report it. signoff runs it in that copy only, never in the
# project itself.
#
# Each unit of the compact pair is a slice of the row between two source
# columns: its two gates joined in poly under one gate contact, its drain
# column, and the local interconnect and mcons that take both to their bars.
# The bars of A and B have one extent and run across both slices, so moving
# each slice's poly, contacts and local interconnect into the other slice
# joins the first A unit's gates and drain to the B bars and the first B
# unit's to the A bars. The diffusion, the gates and the metal 1 stay.

source [file join [file dirname [info script]] mag_edit.tcl]

set path build/layout/sa_input.mag
set mag [mag::read $path]
set gates [lsort -integer -index 0 [mag::rects $mag nmoslvt]]
set columns [lsort -integer -index 0 [mag::rects $mag ndiffc]]
set contacts [lsort -integer -index 0 [mag::rects $mag polycont]]
if {[llength $gates] != 10 || [llength $columns] != 11 || [llength $contacts] != 6} {
    error "$path has [llength $gates] gates, [llength $columns] diffusion contacts and [llength $contacts]\
        gate contacts, not the 10, 11 and 6 of a compact DAABBBBAAD with one contact on each diffusion"
}

# The slices of the first A unit and the first B unit, between source columns
set slice_a [list [lindex $columns 1 2] [lindex $columns 3 0]]
set slice_b [list [lindex $columns 3 2] [lindex $columns 5 0]]
set shift [expr {[lindex $slice_b 0] - [lindex $slice_a 0]}]
if {[lindex $slice_b 1] - [lindex $slice_b 0] != [lindex $slice_a 1] - [lindex $slice_a 0]} {
    error "$path: the slices of the first A and B units differ in width"
}

# Move every shape of the wiring layers of one slice into the other
puts "swapped_unit: swapping the first A and B units of sa_input"
set moved 0
foreach layer {poly polycont locali viali ndiffc} {
    set kept {}
    foreach rect [mag::rects $mag $layer] {
        lassign $rect x0 y0 x1 y1
        set offset 0
        foreach {slice step} [list $slice_a $shift $slice_b [expr {-$shift}]] {
            lassign $slice s0 s1
            if {$x1 <= $s0 || $x0 >= $s1} {
                continue
            }
            if {$x0 < $s0 || $x1 > $s1} {
                error "$path: a $layer rectangle $rect crosses the edge of a unit's slice $s0 to $s1"
            }
            set offset $step
        }
        if {$offset != 0} {
            incr moved
        }
        lappend kept [list [expr {$x0 + $offset}] $y0 [expr {$x1 + $offset}] $y1]
    }
    dict set mag paint $layer $kept
}
if {$moved == 0} {
    error "$path: nothing lies in the slices of the first A and B units"
}
mag::write $path $mag
puts "swapped_unit: moved $moved rectangles, wrote $path"
