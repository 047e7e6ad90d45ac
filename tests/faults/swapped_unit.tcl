# Deliberate test bug: swapped_unit
# Swaps the first A unit and the first B unit of the input pair in its built
# layout (build/layout/sa_input.mag) of a copy of the project, so that the row
# reads D BB AA BB AA D with the same gate count and good dummies. The layout
# check must report it. signoff runs it in that copy only, never in the
# project itself.

source [file join [file dirname [info script]] mag_edit.tcl]

set path build/layout/sa_input.mag
set mag [mag::read $path]
set gates [lsort -integer -index 0 [mag::rects $mag nmoslvt]]
set columns [lsort -integer -index 0 [mag::rects $mag ndiffc]]
if {[llength $gates] != 10 || [llength $columns] != 11} {
    error "$path has [llength $gates] gates and [llength $columns] diffusion contacts, not the 10 and 11\
        of DAABBBBAAD"
}
set top [lindex $gates 0 3]

proc centre {rect} {
    expr {([lindex $rect 0] + [lindex $rect 2]) / 2}
}

# Find the via 1 on the wire above a gate or over a diffusion column. Magic
# stores a via as several tiles where it sits on a contact, so the via is
# taken as every via 1 tile within the widest tile across the wire's centre.
proc via_at {mag x above} {
    set side {}
    foreach rect [mag::rects $mag via1] {
        if {$above ? [lindex $rect 1] >= $::top : [lindex $rect 1] < $::top} {
            lappend side $rect
        }
    }
    set x0 $x
    set x1 $x
    foreach rect $side {
        if {[lindex $rect 0] <= $x && [lindex $rect 2] > $x} {
            set x0 [expr {min($x0, [lindex $rect 0])}]
            set x1 [expr {max($x1, [lindex $rect 2])}]
        }
    }
    set tiles {}
    set area 0
    foreach rect $side {
        lassign $rect a b c d
        if {$a >= $x0 && $c <= $x1} {
            lappend tiles $rect
            incr area [expr {($c - $a) * ($d - $b)}]
        }
    }
    if {[llength $tiles] == 0} {
        error "$::path has no via 1 at x = $x"
    }
    lassign [mag::bbox $tiles] a b c d
    if {$area != ($c - $a) * ($d - $b)} {
        error "$::path has more than one via 1 at x = $x"
    }
    list [list $a $b $c $d] $tiles
}

# Move a via 1 along its wire to another track's height. Metal 1 and metal 2
# fill the place it leaves, the metal 1 around any local interconnect contact
# there, and the place it takes is cleared of both first.
proc move_via {mag via y0 y1} {
    lassign $via box tiles
    set kept {}
    foreach rect [mag::rects $mag via1] {
        if {$rect ni $tiles} {
            lappend kept $rect
        }
    }
    dict set mag paint via1 $kept
    set fill [list $box]
    foreach contact [mag::rects $mag viali] {
        set fill [mag::clip $fill $contact]
    }
    foreach rect $fill {
        set mag [mag::add $mag metal1 $rect]
    }
    set mag [mag::add $mag metal2 $box]
    lassign $box x0 - x1 -
    set target [list $x0 $y0 $x1 $y1]
    set mag [mag::cut $mag {metal1 metal2} $target]
    mag::add $mag via1 $target
}

# Swap the gate vias of gates 2 and 3 (BL) with those of gates 4 and 5 (BLB),
# and the drain vias of diffusions 3 (DI) and 5 (DIB), counted from the left
set a_gate [via_at $mag [centre [lindex $gates 1]] 1]
set b_gate [via_at $mag [centre [lindex $gates 3]] 1]
set a_drain [via_at $mag [centre [lindex $columns 2]] 0]
set b_drain [via_at $mag [centre [lindex $columns 4]] 0]
puts "swapped_unit: moving the vias of gates 2 to 5 and diffusions 3 and 5 of sa_input"
set a_track [lindex $a_gate 0]
set b_track [lindex $b_gate 0]
foreach {index to} [list 1 $b_track 2 $b_track 3 $a_track 4 $a_track] {
    set via [via_at $mag [centre [lindex $gates $index]] 1]
    set mag [move_via $mag $via [lindex $to 1] [lindex $to 3]]
}
set a_track [lindex $a_drain 0]
set b_track [lindex $b_drain 0]
set mag [move_via $mag $a_drain [lindex $b_track 1] [lindex $b_track 3]]
set mag [move_via $mag $b_drain [lindex $a_track 1] [lindex $a_track 3]]
mag::write $path $mag
puts "swapped_unit: wrote $path"
