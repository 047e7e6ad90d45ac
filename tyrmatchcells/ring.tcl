# Guard rings

namespace eval tmc {}

# Width of a ring of tap, local interconnect and metal 1
proc tmc::RingWidth {} {
    tmc::max [expr {[tmc::r licon_size] + 2 * [tmc::r diff_over_licon_one]}] [tmc::r diff_width]
}

# Space between a ring and anything drawn inside it
proc tmc::RingClearance {type} {
    set spaces [list [tmc::r diff_space] [tmc::r poly_tap_space] [tmc::r li_space] [tmc::r m1_space]]
    if {$type eq "p"} {
        lappend spaces [tmc::r ptap_nwell_space]
    }
    tmc::max {*}$spaces
}

# Margin from a ring's outer box to the clear box inside it
proc tmc::RingMargin {type width} {
    set well [expr {$type eq "n" ? [tmc::r nwell_over_ntap] : 0}]
    expr {$well + $width + [tmc::RingClearance $type]}
}

# Margin in micrometres from a ring's outer box to what it encloses, for a
# ring of the least width
proc tmc::ring_margin {type} {
    if {$type ni {n p}} {
        error "tmc: ring type must be n or p, got $type"
    }
    tmc::um [tmc::RingMargin $type [tmc::RingWidth]]
}

proc tmc::guard_ring {name args} {
    set o [tmc::Options $args {-type p -box {} -around {} -net {} -width {}} {-net} {-net}]
    set type [dict get $o -type]
    if {$type ni {n p}} {
        error "tmc: -type must be p (p-tap) or n (n-tap in n-well), got $type"
    }
    set width [dict get $o -width]
    set width [expr {$width eq "" ? [tmc::RingWidth] : [tmc::du $width -width]}]
    if {$width < [tmc::RingWidth] || ($width - [tmc::r licon_size]) % 2} {
        error "tmc: ring width must be at least [tmc::um [tmc::RingWidth]] um and leave\
            an even number of grid steps beside the contacts"
    }

    # Take the outer box as given, or grow it around the contents
    if {[dict get $o -box] ne "" && [dict get $o -around] eq ""} {
        lassign [tmc::du_rect [dict get $o -box] -box] bx0 by0 bx1 by1
    } elseif {[dict get $o -around] ne "" && [dict get $o -box] eq ""} {
        set margin [tmc::RingMargin $type $width]
        lassign [tmc::du_rect [dict get $o -around] -around] ax0 ay0 ax1 ay1
        lassign [list [expr {$ax0 - $margin}] [expr {$ay0 - $margin}] \
            [expr {$ax1 + $margin}] [expr {$ay1 + $margin}]] bx0 by0 bx1 by1
    } else {
        error "tmc: give exactly one of -box and -around"
    }
    set outer [tmc::um $bx0],[tmc::um $by0]-[tmc::um $bx1],[tmc::um $by1]
    tmc::CheckSides "ring $outer" $bx0 $by0 $bx1 $by1
    set wide [expr {$bx1 - $bx0}]
    set high [expr {$by1 - $by0}]

    # Place the ring's edges in the cell's own coordinates
    set well [expr {$type eq "n" ? [tmc::r nwell_over_ntap] : 0}]
    set x0 $well
    set y0 $well
    set x1 [expr {$wide - $well}]
    set y1 [expr {$high - $well}]
    set sides [list \
        [list $x0 $y0 $x1 [expr {$y0 + $width}]] \
        [list $x0 [expr {$y1 - $width}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $width}] $y1] \
        [list [expr {$x1 - $width}] $y0 $x1 $y1]]
    set clear [expr {$width + [tmc::RingClearance $type]}]
    set clear_box [list [expr {$x0 + $clear}] [expr {$y0 + $clear}] \
        [expr {$x1 - $clear}] [expr {$y1 - $clear}]]
    if {[lindex $clear_box 2] <= [lindex $clear_box 0] || [lindex $clear_box 3] <= [lindex $clear_box 1]} {
        error "tmc: ring $outer leaves no room inside"
    }

    tmc::Begin
    if {$type eq "n"} {
        tmc::Rect nwell 0 0 $wide $high
    }
    set tap [expr {$type eq "n" ? "nsd" : "psd"}]
    set tap_contact [expr {$type eq "n" ? "nsc" : "psc"}]
    set ring {}
    foreach side $sides {
        tmc::Rect $tap {*}$side
        tmc::Rect li {*}$side
        tmc::Rect m1 {*}$side
        lappend ring [list met1 $side]
    }

    # Run contacts along every side, kept apart at the corners
    set end [tmc::r tap_over_licon_one]
    foreach {layer size space} [list $tap_contact [tmc::r licon_size] [tmc::r licon_space] \
                                    mcon [tmc::r mcon_size] [tmc::r mcon_space]] {
        set inset [expr {($width - $size) / 2}]
        set run_x0 [expr {$x0 + $end}]
        set run_x1 [expr {$x1 - $end}]
        set run_y0 [expr {$y0 + $inset + $size + $space}]
        set run_y1 [expr {$y1 - $inset - $size - $space}]
        if {$run_x1 - $run_x0 < $size || $run_y1 - $run_y0 < $size} {
            error "tmc: ring $outer is too small for its contacts"
        }
        tmc::Rect $layer $run_x0 [expr {$y0 + $inset}] $run_x1 [expr {$y0 + $inset + $size}]
        tmc::Rect $layer $run_x0 [expr {$y1 - $inset - $size}] $run_x1 [expr {$y1 - $inset}]
        tmc::Rect $layer [expr {$x0 + $inset}] $run_y0 [expr {$x0 + $inset + $size}] $run_y1
        tmc::Rect $layer [expr {$x1 - $inset - $size}] $run_y0 [expr {$x1 - $inset}] $run_y1
    }
    tmc::Label m1 [dict get $o -net] $x0 $y0 [expr {$x0 + $end}] [expr {$y0 + $width}]

    set inner [list [expr {$x0 + $width}] [expr {$y0 + $width}] \
        [expr {$x1 - $width}] [expr {$y1 - $width}]]
    set net [dict get $o -net]
    set tap_name [expr {$type eq "n" ? "ntap" : "ptap"}]
    set result [dict create inner $inner clear $clear_box ring $ring terms [dict create $net $ring]]
    set result [tmc::Emit $name [dict create tmc_ring [list $tap_name $net]] \
        [list $bx0 $by0] $result]
    dict set result type $tap_name
    dict set result net $net
    return $result
}
