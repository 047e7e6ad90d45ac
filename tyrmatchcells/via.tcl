# Via stacks

namespace eval tmc {
    variable stack_layers {li1 met1 met2 met3 met4}
    variable stack_paint {li1 li met1 m1 met2 m2 met3 m3 met4 m4}
    variable stack_min {li1 li_width met1 m1_width met2 m2_width met3 m3_width met4 m4_width}
    variable stack_area {li1 li_area met1 m1_area met2 m2_area met3 m3_area met4 m4_area}
}

# Cut rules of the via above a layer: Magic type, border that Magic draws around
# each cut, cut size and space, then the extra enclosure beyond the drawn area
# that the layer below needs on two facing sides, and that the layer above needs
# on two facing sides and on all sides
proc tmc::ViaRules {lower} {
    switch -- $lower {
        li1 {
            list mcon 0 [tmc::r mcon_size] [tmc::r mcon_space] \
                0 [tmc::r m1_over_mcon_one] [tmc::r m1_over_mcon]
        }
        met1 {
            set extra [expr {[tmc::r m1_over_via_one] - [tmc::r m1_over_via]}]
            list v1 [tmc::r m1_over_via] [tmc::r via_size] [tmc::r via_space] \
                $extra [expr {[tmc::r m2_over_via_one] - [tmc::r m2_over_via]}] 0
        }
        met2 {
            set m3_past [expr {[tmc::r m3_over_via2] - [tmc::r m2_over_via2]}]
            list v2 [tmc::r m2_over_via2] [tmc::r via2_size] [tmc::r via2_space] \
                [expr {[tmc::r m2_over_via2_one] - [tmc::r m2_over_via2]}] $m3_past $m3_past
        }
        met3 {
            set m4_past [expr {[tmc::r m4_over_via3] - [tmc::r m3_over_via3]}]
            list v3 [tmc::r m3_over_via3] [tmc::r via3_size] [tmc::r via3_space] \
                [expr {[tmc::r m3_over_via3_one] - [tmc::r m3_over_via3]}] $m4_past $m4_past
        }
    }
}

proc tmc::CutCount {length border size space} {
    expr {($length - 2 * $border + $space) / ($size + $space)}
}

# Stack of vias on one rectangle of the lowest layer. With name "." the stack is
# painted straight into the edit cell, otherwise into a new cell placed there.
proc tmc::via_stack {name args} {
    variable stack_layers
    variable stack_paint
    variable stack_min
    variable stack_area
    set o [tmc::Options $args {-from li1 -to met1 -box {}} {-box}]
    set from [lsearch $stack_layers [dict get $o -from]]
    set to [lsearch $stack_layers [dict get $o -to]]
    if {$from < 0 || $from > 3 || $to <= $from} {
        error "tmc: -from must be li1, met1, met2 or met3 and -to a higher metal up to met4"
    }
    lassign [tmc::du_rect [dict get $o -box] -box] x0 y0 x1 y1
    tmc::CheckSides "box {[dict get $o -box]}" $x0 $y0 $x1 $y1
    set wide [expr {$x1 - $x0}]
    set high [expr {$y1 - $y0}]
    set bottom [lindex $stack_layers $from]
    if {[tmc::min $wide $high] < [tmc::r [dict get $stack_min $bottom]]} {
        error "tmc: box {[dict get $o -box]} is narrower than $bottom allows\
            ([tmc::rule_name [dict get $stack_min $bottom]])"
    }

    # Cut areas come from the box less what the layer below needs, along
    # whichever axis gives more cuts. Every layer covers the box, and a layer
    # above a via also covers the via's area grown by its own enclosure.
    tmc::Begin
    set cuts {}
    set covers [dict create [lindex $stack_layers $from] [list 0 0 $wide $high]]
    foreach lower [lrange $stack_layers $from [expr {$to - 1}]] {
        set upper [lindex $stack_layers [expr {[lsearch $stack_layers $lower] + 1}]]
        lassign [tmc::ViaRules $lower] type border size space below above around
        set best {}
        foreach axis [expr {$wide >= $high ? {x y} : {y x}}] {
            set sx [expr {$axis eq "x" ? $below : 0}]
            set sy [expr {$axis eq "y" ? $below : 0}]
            set nx [tmc::CutCount [expr {$wide - 2 * $sx}] $border $size $space]
            set ny [tmc::CutCount [expr {$high - 2 * $sy}] $border $size $space]
            if {$nx >= 1 && $ny >= 1 && ($best eq "" || $nx * $ny > [lindex $best 0])} {
                set best [list [expr {$nx * $ny}] $axis $sx $sy]
            }
        }
        if {$best eq ""} {
            error "tmc: box {[dict get $o -box]} holds no $type cut"
        }
        lassign $best count axis sx sy
        set cut [list $sx $sy [expr {$wide - $sx}] [expr {$high - $sy}]]
        tmc::Rect $type {*}$cut
        dict set cuts $type $count
        set gx [expr {$axis eq "x" ? $above : $around}]
        set gy [expr {$axis eq "y" ? $above : $around}]
        set grown [list [expr {$sx - $gx}] [expr {$sy - $gy}] \
            [expr {$wide - $sx + $gx}] [expr {$high - $sy + $gy}]]
        lassign $grown gx0 gy0 gx1 gy1
        dict set covers $upper [list [tmc::min 0 $gx0] [tmc::min 0 $gy0] \
            [tmc::max $wide $gx1] [tmc::max $high $gy1]]
    }
    set layers {}
    set small {}
    set grid [tmc::rule grid]
    dict for {layer rect} $covers {
        tmc::Rect [dict get $stack_paint $layer] {*}$rect
        lappend layers [list $layer $rect]

        # Note each layer that the wire joining the stack must enlarge
        lassign $rect rx0 ry0 rx1 ry1
        if {[tmc::min [expr {$rx1 - $rx0}] [expr {$ry1 - $ry0}]] < [tmc::r [dict get $stack_min $layer]]} {
            error "tmc: box {[dict get $o -box]} leaves $layer narrower than\
                [tmc::rule_name [dict get $stack_min $layer]] allows"
        }
        if {($rx1 - $rx0) * ($ry1 - $ry0) * $grid * $grid < [tmc::rule [dict get $stack_area $layer]] - 1e-9} {
            lappend small $layer
        }
    }

    set result [dict create layers $layers]
    if {$name eq "."} {
        lassign [tmc::Bbox] bx0 by0 bx1 by1
        tmc::Paint $x0 $y0
        set result [tmc::ShiftResult $result $x0 $y0]
        dict set result bbox [list [expr {$x0 + $bx0}] [expr {$y0 + $by0}] \
            [expr {$x0 + $bx1}] [expr {$y0 + $by1}]]
        dict set result origin [list [expr {$x0 + $bx0}] [expr {$y0 + $by0}]]
        set result [tmc::ResultToUm $result]
        select clear
        dict set result cell [cellname list self]
    } else {
        lassign [tmc::Bbox] bx0 by0
        set result [tmc::Emit $name {} [list [expr {$x0 + $bx0}] [expr {$y0 + $by0}]] $result]
    }
    dict set result cuts $cuts
    dict set result below_area $small
    return $result
}
