# Small layouts for the layout check's tests

package require tyrmatchcells
source [file join [file dirname [info script]] .. faults mag_edit.tcl]

namespace eval case {
    variable name ""
    variable out ""
    variable pair {}
    variable ring {}
    variable cuts {}
}

# Start the top cell lc_case of the case whose layout.tcl is being run. Its
# cells go to build/test_layout_check/CASE.
proc case::begin {script} {
    variable name
    variable out
    set name [file tail [file dirname [file normalize $script]]]
    set out [file join [pwd] build test_layout_check $name]
    file delete -force $out
    file mkdir $out
    drc off
    cellname create lc_case
    load lc_case -silent
    puts "case $name: drawing"
}

# Draw the n row lc_pair, by default a clean DAABBBBAAD pair of 0.84/0.15 um
# with its dummies off on VSS and their diffusions on the source S
proc case::pair {args} {
    variable pair
    set options [dict merge {
        -type n -w 0.84 -l 0.15 -pattern DAABBBBAAD -gates {D VSS A GA B GB}
        -sd {S S DA S DB S DB S DA S S} -at {0 0}
    } $args]
    set pair [tmc::row lc_pair -form full {*}$options]
}

# Draw the ring lc_ring around the pair
proc case::ring {type net} {
    variable pair
    variable ring
    set ring [tmc::guard_ring lc_ring -type $type -around [dict get $pair bbox] -net $net]
}

# Cut the ring across the middle of one side, or at its upper right corner.
# Magic 8.3 in batch mode returns an error from erase in a subcell drawn in
# the same session, so the cut is made in the saved ring cell instead.
proc case::cut {where} {
    variable ring
    variable cuts
    lassign [dict get $ring ring] bottom top left right
    set bottom [lindex $bottom 1]
    set top [lindex $top 1]
    set left [lindex $left 1]
    set right [lindex $right 1]
    switch -- $where {
        left - right {
            lassign [set $where] x0 y0 x1 y1
            set middle [expr {($y0 + $y1) / 2}]
            set window [list [expr {$x0 - 0.1}] [expr {$middle - 0.2}] [expr {$x1 + 0.1}] [expr {$middle + 0.2}]]
        }
        bottom - top {
            lassign [set $where] x0 y0 x1 y1
            set middle [expr {($x0 + $x1) / 2}]
            set window [list [expr {$middle - 0.2}] [expr {$y0 - 0.1}] [expr {$middle + 0.2}] [expr {$y1 + 0.1}]]
        }
        corner {
            set window [list [expr {[lindex $right 0] - 0.1}] [expr {[lindex $top 1] - 0.1}] \
                [expr {[lindex $right 2] + 0.1}] [expr {[lindex $top 3] + 0.1}]]
        }
        default {
            error "case::cut takes left, right, bottom, top or corner, not $where"
        }
    }
    lassign [dict get $ring origin] ox oy
    lassign $window x0 y0 x1 y1
    lappend cuts [lmap value [list [expr {$x0 - $ox}] [expr {$y0 - $oy}] [expr {$x1 - $ox}] [expr {$y1 - $oy}]] {
        tmc::du [format %.3f $value]
    }]
    puts "case: cutting the ring at $where"
}

# Save the top cell and its subcells
proc case::save {} {
    variable name
    variable out
    variable cuts
    select clear
    load lc_case -silent
    set here [pwd]
    cd $out
    writeall force lc_case {*}[cellname list children lc_case]
    cd $here

    # Clear every layer of the saved ring cell in each cut
    foreach cut $cuts {
        set path [file join $out lc_ring.mag]
        set mag [mag::read $path]
        mag::write $path [mag::cut $mag [dict keys [dict get $mag paint]] $cut]
    }
    puts "case $name: wrote [file join $out lc_case.mag]"
}
