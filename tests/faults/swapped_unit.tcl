# Deliberate test bug: swapped_unit
# Swaps the first A unit and the first B unit of the input pair in its built
# layout (build/layout/sa_input.mag) of a copy of the project, so that the row
# reads D BB AA BB AA D with the same gate count and good dummies. The layout
# check must report it. signoff runs it in that copy only, never in the
# project itself.
#
# The compact pair joins each unit's two gates in poly under one contact, and
# each net's bar runs at its own height across the pair. The swap moves the
# metal 1 contacts of the first A unit's gate and drain to the heights of the
# B bars, and those of the first B unit to the heights of the A bars.

source [file join [file dirname [info script]] mag_edit.tcl]

set path build/layout/sa_input.mag
set mag [mag::read $path]
set gates [lsort -integer -index 0 [mag::rects $mag nmoslvt]]
set columns [lsort -integer -index 0 [mag::rects $mag ndiffc]]
set contacts [lsort -integer -index 0 [mag::rects $mag polycont]]
if {[llength $gates] != 10 || [llength $columns] != 11 || [llength $contacts] != 6} {
    error "$path has [llength $gates] gates, [llength $columns] diffusion contacts and [llength $contacts]\
        gate contacts, not the 10, 11 and 6 of a compact DAABBBBAAD"
}
set top [lindex $gates 0 3]

# Metal 1 contacts in the column of a rectangle, above or below the strip top
proc cuts_at {mag rect above} {
    lassign $rect x0 - x1 -
    set found {}
    foreach cut [mag::rects $mag viali] {
        lassign $cut a b c d
        if {$a == $x0 && $c == $x1 && ($above ? $b >= $::top : $d <= $::top)} {
            lappend found $cut
        }
    }
    if {[llength $found] == 0} {
        error "$::path has no metal 1 contact over x = $x0 to $x1"
    }
    mag::bbox $found
}

# Move a contact to the height of another, filling the place it leaves with
# metal 1 and local interconnect and joining its column to the new height
proc move_cut {mag from y0 y1} {
    lassign $from x0 fy0 x1 fy1
    set mag [mag::cut $mag viali $from]
    set mag [mag::add $mag metal1 $from]
    set mag [mag::add $mag locali $from]
    set target [list $x0 $y0 $x1 $y1]
    set mag [mag::cut $mag {metal1 locali} $target]
    set mag [mag::add $mag viali $target]
    if {$y0 > $fy1} {
        set mag [mag::add $mag locali [list $x0 $fy1 $x1 $y0]]
    } elseif {$y1 < $fy0} {
        set mag [mag::add $mag locali [list $x0 $y1 $x1 $fy0]]
    }
    return $mag
}

# Swap the gate contacts of units A1 and B1, then the drain contacts
puts "swapped_unit: moving the contacts of the first A and B units of sa_input"
set a_gate [cuts_at $mag [lindex $contacts 1] 1]
set b_gate [cuts_at $mag [lindex $contacts 2] 1]
set a_drain [cuts_at $mag [lindex $columns 2] 0]
set b_drain [cuts_at $mag [lindex $columns 4] 0]
foreach {from to} [list $a_gate $b_gate $b_gate $a_gate $a_drain $b_drain $b_drain $a_drain] {
    set mag [move_cut $mag $from [lindex $to 1] [lindex $to 3]]
}
mag::write $path $mag
puts "swapped_unit: wrote $path"
