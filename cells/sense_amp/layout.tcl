# Sense amplifier layout

package require tyrmatchcells

set root [pwd]
source [file join $root cells sense_amp sizes.tcl]
set layout_dir [file join $root build layout]
set gds_dir [file join $root build gds]

# Routing sizes above the rows. Via 3 and metal 4 are outside the library's
# rule table, so their values (via3.1, via3.4, via3.5, met4.2 and met4.3) are
# given here.
namespace eval sa {
    variable pad [expr {[tmc::rule via2_size] / 2 + [tmc::rule m3_over_via2]}]
    variable lip [expr {[tmc::rule m3_over_via2] - [tmc::rule m2_over_via2]}]
    variable reach [expr {[tmc::rule via2_size] / 2 + [tmc::rule m2_over_via2_one]}]
    variable pitch [expr {2 * $pad + [tmc::rule m3_space]}]
    variable via3_half [expr {(0.2 + 2 * 0.06) / 2}]
    variable m4_half [expr {0.2 / 2 + 0.065}]
    variable via3_end 0.09
    variable m4_space 0.3
}

# Device sizes

proc sa::size {entry key} {
    global sizes
    if {![dict exists $sizes $entry $key]} {
        error "sizes.tcl has no $key for $entry"
    }
    dict get $sizes $entry $key
}

# Refuse a finger count that the drawing does not follow
proc sa::fingers {entry count} {
    if {[sa::size $entry fingers] != $count} {
        error "$entry has [sa::size $entry fingers] fingers, the layout draws $count"
    }
}

# Geometry in micrometres

proc sa::um {value} {
    set grid [tmc::rule grid]
    format %.3f [expr {round($value / $grid) * $grid}]
}

# Magic's box and move commands take internal units marked with an i
proc sa::internal {args} {
    lmap value $args {format %di [tmc::du [sa::um $value]]}
}

proc sa::rect {layer x0 y0 x1 y1} {
    box values {*}[sa::internal $x0 $y0 $x1 $y1]
    paint $layer
}

proc sa::pin {layer name index x0 y0 x1 y1} {
    sa::rect $layer $x0 $y0 $x1 $y1
    box values {*}[sa::internal $x0 $y0 $x1 $y1]
    label $name c $layer
    port make $index
}

proc sa::centre {rect} {
    lassign $rect x0 y0 x1 y1
    list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
}

proc sa::mx {x} {
    expr {-$x}
}

# Rows

# Track of a net on one side of a row (sd or gate), counted from the strip
proc sa::track {result side net {index 0}} {
    set found [lsearch -all -inline -index 0 [dict get $result ${side}_tracks] $net]
    if {[llength $found] <= $index} {
        error "[dict get $result cell] has no $side track $net"
    }
    lindex $found $index 1
}

proc sa::strap {result net} {
    lindex [lsearch -inline -index 0 [dict get $result terms $net] met3] 1
}

proc sa::width {result} {
    lassign [dict get $result bbox] x0 y0 x1 y1
    expr {$x1 - $x0}
}

proc sa::top {result} {
    lindex [dict get $result bbox] 3
}

proc sa::diff_x0 {result} {
    lindex [dict get $result diff] 0 1 0
}

proc sa::diff_x1 {result} {
    lindex [dict get $result diff] end 1 2
}

proc sa::diff_width {result} {
    expr {[sa::diff_x1 $result] - [sa::diff_x0 $result]}
}

proc sa::diff_centre {result} {
    sa::um [expr {([sa::diff_x0 $result] + [sa::diff_x1 $result]) / 2.0}]
}

# Move a placed row and its result dict
proc sa::shift {result dx dy} {
    select cell [dict get $result use]
    move {*}[sa::internal $dx $dy]
    select clear
    tmc::translate $result $dx $dy
}

# Place a row centred on x with its box bottom at y
proc sa::at_centre {result x y} {
    lassign [dict get $result bbox] bx0 by0
    sa::shift $result [expr {$x - [sa::width $result] / 2.0 - $bx0}] [expr {$y - $by0}]
}

# Move a row along x so that its diffusion is centred on x
proc sa::centre_diff {result x} {
    sa::shift $result [expr {$x - ([sa::diff_x0 $result] + [sa::diff_x1 $result]) / 2.0}] 0
}

# Move a row along y so that one of its tracks starts at y
proc sa::align {result side net y {index 0}} {
    sa::shift $result 0 [expr {$y - [lindex [sa::track $result $side $net $index] 1]}]
}

# Flip a placed row upside down in place, so that its gate tracks face down
proc sa::flip {result} {
    select cell [dict get $result use]
    upsidedown
    select clear
    lassign [dict get $result bbox] bx0 by0 bx1 by1
    set sum [expr {$by0 + $by1}]
    set flip_rect {{rect sum} {
        lassign $rect x0 y0 x1 y1
        list $x0 [sa::um [expr {$sum - $y1}]] $x1 [sa::um [expr {$sum - $y0}]]
    }}
    foreach key {sd_tracks gate_tracks diff gates} {
        if {[dict exists $result $key]} {
            dict set result $key [lmap item [dict get $result $key] {
                list [lindex $item 0] [apply $flip_rect [lindex $item 1] $sum]
            }]
        }
    }
    set terms {}
    dict for {net items} [dict get $result terms] {
        dict set terms $net [lmap item $items {
            list [lindex $item 0] [apply $flip_rect [lindex $item 1] $sum]
        }]
    }
    dict set result terms $terms
    return $result
}

# Routing

# Join two tracks at the same height with metal 2
proc sa::bridge {from to} {
    lassign $from ax0 ay0 ax1 ay1
    lassign $to bx0 by0 bx1 by1
    if {abs($ay0 - $by0) > 1e-6 || abs($ay1 - $by1) > 1e-6} {
        error "bridge between tracks at different heights: {$from} {$to}"
    }
    sa::rect m2 [tmc::min $ax1 $bx1] $ay0 [tmc::max $ax0 $bx0] $ay1
}

# Extend a track with metal 2 to x, returning the longer track
proc sa::extend {rect x} {
    lassign $rect x0 y0 x1 y1
    set nx0 [tmc::min $x0 $x]
    set nx1 [tmc::max $x1 $x]
    sa::rect m2 $nx0 $y0 $nx1 $y1
    list $nx0 $y0 $nx1 $y1
}

# Via 2 on a track at x with its metal 3 pad; the track must reach past the cut
proc sa::via2 {x rect} {
    variable pad
    variable lip
    variable reach
    lassign $rect x0 y0 x1 y1
    if {$x - $reach < $x0 - 1e-6 || $x + $reach > $x1 + 1e-6} {
        error "via2 at $x does not fit on the track {$rect}"
    }
    set half [expr {$pad - $lip}]
    sa::rect v2 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    sa::rect m3 [expr {$x - $pad}] [expr {$y0 - $lip}] [expr {$x + $pad}] [expr {$y1 + $lip}]
}

proc sa::m3v {x y0 y1} {
    variable pad
    sa::rect m3 [expr {$x - $pad}] [tmc::min $y0 $y1] [expr {$x + $pad}] [tmc::max $y0 $y1]
}

proc sa::m4v {x y0 y1} {
    variable m4_half
    sa::rect m4 [expr {$x - $m4_half}] [expr {[tmc::min $y0 $y1] - $m4_half}] \
        [expr {$x + $m4_half}] [expr {[tmc::max $y0 $y1] + $m4_half}]
}

proc sa::m4h {y x0 x1} {
    variable m4_half
    sa::rect m4 [expr {[tmc::min $x0 $x1] - $m4_half}] [expr {$y - $m4_half}] \
        [expr {[tmc::max $x0 $x1] + $m4_half}] [expr {$y + $m4_half}]
}

# Via 3 centred at x y with metal 4 over it, on metal 3 drawn before
proc sa::via3 {x y} {
    variable via3_half
    variable m4_half
    sa::rect v3 [expr {$x - $via3_half}] [expr {$y - $via3_half}] \
        [expr {$x + $via3_half}] [expr {$y + $via3_half}]
    sa::rect m4 [expr {$x - $m4_half}] [expr {$y - $m4_half}] [expr {$x + $m4_half}] [expr {$y + $m4_half}]
}

# Metal 3 pad of a stack, grown up or down from the track until it has the
# kit's minimum area
proc sa::stack_pad {rect direction} {
    variable pad
    variable lip
    lassign $rect x0 y0 x1 y1
    set length [sa::um [expr {[tmc::rule m3_area] / (2 * $pad) + 0.01}]]
    if {$direction eq "up"} {
        set bottom [expr {$y0 - $lip}]
        return [list $bottom [expr {$bottom + $length}]]
    }
    set top [expr {$y1 + $lip}]
    list [expr {$top - $length}] $top
}

proc sa::stack_middle {rect direction} {
    lassign [sa::stack_pad $rect $direction] bottom top
    sa::um [expr {($bottom + $top) / 2}]
}

# Stack from a track up to metal 4 at x. The via 3 sits in the middle of the
# pad unless a height on the pad is given, and its height is returned.
proc sa::stack {x rect direction {via_y {}}} {
    variable via3_half
    variable via3_end
    sa::via2 $x $rect
    lassign [sa::stack_pad $rect $direction] bottom top
    sa::m3v $x $bottom $top
    if {$via_y eq {}} {
        set via_y [sa::stack_middle $rect $direction]
    }
    set end [expr {$via3_half + $via3_end}]
    if {$via_y < $bottom + $end - 1e-6 || $via_y > $top - $end + 1e-6} {
        error "via 3 at $via_y does not fit on the stack pad from $bottom to $top"
    }
    sa::via3 $x $via_y
    return $via_y
}

# Join two tracks with a metal 3 riser at x
proc sa::riser {x from to} {
    variable lip
    sa::via2 $x $from
    sa::via2 $x $to
    set y0 [tmc::min [lindex $from 1] [lindex $to 1]]
    set y1 [tmc::max [lindex $from 3] [lindex $to 3]]
    sa::m3v $x [expr {$y0 - $lip}] [expr {$y1 + $lip}]
}

# Via 1 from a track onto the metal 1 of a ring side, with the track's metal 2
# running past the cut towards the cell edge
proc sa::ring_via {side rect sign} {
    lassign $side rx0 ry0 rx1 ry1
    lassign $rect x0 y0 x1 y1
    set past [expr {[tmc::rule m2_over_via_one] - [tmc::rule m2_over_via]}]
    if {$sign < 0} {
        sa::rect m2 $rx0 $y0 [tmc::max $x1 [expr {$rx1 + $past}]] $y1
        sa::rect v1 [expr {$rx0 + $past}] $y0 $rx1 $y1
    } else {
        sa::rect m2 [tmc::min $x0 [expr {$rx0 - $past}]] $y0 $rx1 $y1
        sa::rect v1 $rx0 $y0 [expr {$rx1 - $past}] $y1
    }
}

proc sa::ring_side {ring sign} {
    lindex [dict get $ring ring] [expr {$sign < 0 ? 2 : 3}] 1
}

# Tie a track to the ring side that it points to
proc sa::to_side {ring rect sign} {
    set side [sa::ring_side $ring $sign]
    set rect [sa::extend $rect [lindex $side [expr {$sign < 0 ? 0 : 2}]]]
    sa::ring_via $side $rect $sign
}

# Tie a track at x up to the top side of a ring with a metal 2 stub
proc sa::to_top {ring rect x} {
    lassign [lindex [dict get $ring ring] 1 1] - ry0 - ry1
    lassign $rect - y0
    set past [expr {[tmc::rule m2_over_via_one] - [tmc::rule m2_over_via]}]
    set half [expr {([lindex $rect 3] - $y0) / 2.0}]
    sa::rect m2 [expr {$x - $half}] $y0 [expr {$x + $half}] $ry1
    sa::rect v1 [expr {$x - $half}] $ry0 [expr {$x + $half}] [expr {$ry1 - $past}]
}

# Join a rail track of an outer row to the same rail of the next row inwards.
# The outer track is extended under the inner row's outer end, where a metal 2
# jog of one track width meets the inner track. The inner row's other tracks
# must stay clear of the jog.
proc sa::join_rails {outer inner net sign} {
    set from [sa::track $outer sd $net]
    set to [sa::track $inner sd $net]
    set space [tmc::rule m2_space]
    lassign $to tx0 ty0 tx1 ty1
    set width [expr {$ty1 - $ty0}]
    if {$sign < 0} {
        set jog_x0 $tx0
        set jog_x1 [expr {$tx0 + $width}]
    } else {
        set jog_x0 [expr {$tx1 - $width}]
        set jog_x1 $tx1
    }
    set jog_y0 [tmc::min [lindex $from 1] [lindex $to 1]]
    set jog_y1 [tmc::max [lindex $from 3] [lindex $to 3]]
    foreach item [concat [dict get $inner sd_tracks] [dict get $inner gate_tracks]] {
        lassign $item other rect
        lassign $rect - y0 - y1
        if {$other ne $net && $y1 > $jog_y0 - $space && $y0 < $jog_y1 + $space} {
            error "the $net jog into [dict get $inner cell] meets its $other track"
        }
    }
    sa::extend $from [expr {$sign < 0 ? $jog_x1 : $jog_x0}]
    sa::rect m2 $jog_x0 $jog_y0 $jog_x1 $jog_y1
}

# Tie a track to both sides of a ring
proc sa::to_ring {ring rect} {
    sa::to_side $ring $rect -1
    sa::to_side $ring $rect 1
}

# Start the top cell

puts "layout: sense_amp"
drc off
foreach stale [glob -nocomplain -directory $layout_dir sense_amp.mag sa_*.mag] {
    file delete $stale
}
cellname create sense_amp
load sense_amp -silent

# Check the finger counts that the drawing follows
foreach entry {input feed platch nlatch} {
    sa::fingers $entry 4
}
foreach entry {footer precharge reset enable_n enable_p buf1_n buf1_p buf2_n buf2_p} {
    sa::fingers $entry 1
}

# Draw one single-finger device as a row. A device on the left half has its
# drain on the left, and its mirror image on the right half has it on the right.
proc sa::device {name entry gate drain rail {half left}} {
    set sd [expr {$half eq "left" ? [list $drain $rail] : [list $rail $drain]}]
    tmc::row $name -type [sa::size $entry type] -w [sa::size $entry w] -l [sa::size $entry l] \
        -pattern A -gates [list A $gate] -sd $sd -sdtracks [list $drain $rail]
}

proc sa::pair {name entry args} {
    tmc::pair $name -type [sa::size $entry type] -w [sa::size $entry w] -l [sa::size $entry l] {*}$args
}

# Draw the pairs. The input pair's dummies have their gates on the tail, so
# that every terminal of a dummy but its body is on one net and LVS drops it.
# The metal 1 wires of the pairs end at their own tracks, which cuts their
# coupling to the tracks beyond. Each matched net's wires reach as far as its
# partner's, so that both cross the same tracks.
puts "layout: drawing the pairs"
set input [sa::pair sa_input input -gates {BL BLB} -drains {DI DIB} -source TAIL1 -off TAIL1 \
    -gatetracks {BL TAIL1 BLB} -stubs own -alike {{DI DIB} {BL BLB}}]
set nlatch [sa::pair sa_nlatch nlatch -gates {XB X} -drains {X XB} -source VSS -off VSS \
    -gatetracks {VSS XB X VSS} -sdtracks {VSS XB X VSS} -stubs own -alike {{X XB}}]

# Draw the feed pair and the PMOS latch pair in one strip. Each unit is a
# feed finger, two latch fingers and a feed finger, VDD g(DI) NX g(XB) X g(XB)
# NX g(DI) VDD, so that NX stays inside its unit, and the units are in ABBA
# order with end dummies on VDD.
#
# X and XB run on trimmed tracks. The X drains sit in the outer units and the
# X gates in the inner ones, and XB the other way round, so the two nets keep
# one total track length. Every matched pair has VDD on its outer sides, so
# that both nets of a pair see the same neighbours. The VDD wires stop at the
# first VDD track and the VDD strap joins the others.
foreach key {type w l} {
    if {[sa::size feed $key] ne [sa::size platch $key]} {
        error "the feed and PMOS latch pairs differ in $key, so they cannot share a strip"
    }
}
set unit_a [list VDD NX X NX]
set unit_b [list VDD NXB XB NXB]
set pmos [tmc::row sa_pmos -type [sa::size feed type] -w [sa::size feed w] -l [sa::size feed l] \
    -pattern DPQQPRSSRRSSRPQQPD -gates {D VDD P DI Q XB R DIB S X} \
    -sd [concat VDD $unit_a $unit_b $unit_b $unit_a VDD VDD] \
    -gatetracks {VDD DI DIB VDD X XB VDD} -sdtracks {VDD NX NXB VDD XB X VDD} -straps {X VDD XB} \
    -stubs own -alike {{DI DIB} {NX NXB} {X XB}} -shields VDD -trim {X XB}]

# Draw the single devices
puts "layout: drawing the single devices"
set footer [sa::device sa_footer footer SAE TAIL1 VSS]
set enable_n [sa::device sa_enable_n enable_n SAE SAEB VSS]
set enable_p [sa::device sa_enable_p enable_p SAE SAEB VDD]
set reset_x [sa::device sa_reset_x reset SAEB X VSS]
set reset_xb [sa::device sa_reset_xb reset SAEB XB VSS right]
set prech_x [sa::device sa_precharge_di precharge SAE DI VDD]
set prech_xb [sa::device sa_precharge_dib precharge SAE DIB VDD right]
set buf1_n [sa::device sa_buf1_n buf1_n X XN VSS]
set buf2_n [sa::device sa_buf2_n buf2_n XN OUT VSS]
set buf3_n [sa::device sa_buf3_n buf1_n XB XBN VSS right]
set buf4_n [sa::device sa_buf4_n buf2_n XBN OUTB VSS right]
set buf1_p [sa::device sa_buf1_p buf1_p X XN VDD]
set buf2_p [sa::device sa_buf2_p buf2_p XN OUT VDD]
set buf3_p [sa::device sa_buf3_p buf1_p XB XBN VDD right]
set buf4_p [sa::device sa_buf4_p buf2_p XBN OUTB VDD right]

# Rule values used for placing cells together
set ring_width [sa::um [expr {[tmc::rule licon_size] + 2 * [tmc::rule diff_over_licon_one]}]]
set m1_space [tmc::rule m1_space]
set m2_space [tmc::rule m2_space]
set diff_space [tmc::rule diff_space]
set well_past_tap [tmc::rule nwell_over_ntap]
set ptap_well_space [tmc::rule ptap_nwell_space]

# Take the cell width from the PMOS strip, the widest row. The p-tap ring
# is drawn narrower by the margin by which the kit's p+ implant grows past the tap,
# so that the implant stays inside the n-well ring's outline.
set implant_past_tap 0.125
set half [sa::um [expr {[sa::diff_width $pmos] / 2.0 + $diff_space \
    + $ring_width + $well_past_tap}]]
set p_half [sa::um [expr {$half - $implant_past_tap}]]

# Run the first-stage drains one and a half pitches outside the PMOS strip's
# outer straps, clear of the X risers beside them
set pmos_middle [lindex [sa::centre [dict get $pmos bbox]] 0]
set strap_x [lindex [sa::centre [sa::strap $pmos X]] 0]
set lane_di [sa::um [expr {abs($strap_x - $pmos_middle) + 1.5 * $sa::pitch}]]

puts "layout: placing the NMOS rows"

# Place the footer band: footer on the axis, enable device beside it
set y [expr {$ring_width + $m1_space}]
set footer [sa::at_centre $footer 0 $y]
set enable_n [sa::at_centre $enable_n 0 $y]
set enable_n [sa::shift $enable_n [expr {[sa::diff_x1 $footer] + $diff_space - [sa::diff_x0 $enable_n]}] 0]
set n1_top [tmc::max [sa::top $footer] [sa::top $enable_n]]

# Place the input pair above it
set input [sa::at_centre $input 0 [expr {$n1_top + $m1_space}]]

# Place the NMOS latch pair with a reset switch on each side. A reset drain
# track sits half a pitch between the X and XB tracks, so that both reach their
# node by links of one size.
set y [expr {[sa::top $input] + $m1_space}]
set nlatch [sa::at_centre $nlatch 0 $y]
set x_track [sa::track $nlatch sd X]
set xb_track [sa::track $nlatch sd XB]
set node_y [sa::um [expr {([lindex $x_track 1] + [lindex $xb_track 1]) / 2.0}]]
foreach {name sign} {reset_x -1 reset_xb 1} {
    set row [sa::at_centre [set $name] 0 $y]
    set edge [expr {$sign < 0 ? [sa::diff_x0 $nlatch] - $diff_space : [sa::diff_x1 $nlatch] + $diff_space}]
    set row [sa::centre_diff $row [expr {$edge + $sign * [sa::diff_width $row] / 2.0}]]
    set $name [sa::align $row sd [expr {$sign < 0 ? "X" : "XB"}] $node_y]
}

# Find the PMOS buffer columns beside the precharge switches, first buffer
# inner. The second buffers of both types share a column, far enough out for
# both bands.
set column_first [sa::um [expr {$lane_di + [sa::diff_width $prech_x] / 2.0 + $diff_space \
    + [sa::diff_width $buf1_p] / 2.0}]]
set column_second [sa::um [expr {$column_first + [sa::diff_width $buf1_p] / 2.0 + $diff_space \
    + [sa::diff_width $buf2_p] / 2.0}]]

# Place the NMOS buffers, each gate in line with its driving track
foreach {first reset sign} [list buf1_n reset_x -1 buf3_n reset_xb 1] {
    set row [sa::at_centre [set $first] 0 $y]
    set row_reset [set $reset]
    set edge [expr {$sign < 0 ? [sa::diff_x0 $row_reset] - $diff_space : [sa::diff_x1 $row_reset] + $diff_space}]
    set row [sa::centre_diff $row [expr {$edge + $sign * [sa::diff_width $row] / 2.0}]]
    set $first [sa::align $row gate [expr {$sign < 0 ? "X" : "XB"}] $node_y]
    set column_second [tmc::max $column_second [sa::um [expr {abs([sa::diff_centre [set $first]]) \
        + [sa::diff_width [set $first]] / 2.0 + $diff_space + [sa::diff_width $buf2_n] / 2.0}]]]
}
set p_limit [expr {$half - $well_past_tap - $ring_width - $diff_space}]
if {$column_second + [sa::diff_width $buf2_p] / 2.0 > $p_limit + 1e-6} {
    error "the PMOS buffers do not fit beside the precharge switches"
}
foreach {first second sign} [list buf1_n buf2_n -1 buf3_n buf4_n 1] {
    set row [sa::at_centre [set $second] 0 $y]
    set row [sa::centre_diff $row [expr {$sign * $column_second}]]
    set inverted [expr {$sign < 0 ? "XN" : "XBN"}]
    set $second [sa::align $row gate $inverted [lindex [sa::track [set $first] sd $inverted] 1]]
}
set n3_top [tmc::max [sa::top $nlatch] [sa::top $reset_x] [sa::top $buf1_n]]

# Close the p-tap ring around the NMOS rows
puts "layout: drawing the rings"
set p_top [sa::um [expr {$n3_top + $m1_space + $ring_width}]]
set pring [tmc::guard_ring sa_pring -type p -box [list [sa::mx $p_half] 0 $p_half $p_top] \
    -width $ring_width -net VSS]

# Place the PMOS strip in the n-well ring and the switches and buffers above
# it, the switches upside down. The band keeps the metal 3 spacing from the
# strip, because the strip's VDD strap ends under the enable switch's stacks.
puts "layout: placing the PMOS rows"
set n_bottom [sa::um [expr {$p_top + $ptap_well_space}]]
set y [expr {$n_bottom + $well_past_tap + $ring_width + $m1_space}]
set pmos [sa::at_centre $pmos 0 $y]
set y [expr {[sa::top $pmos] + [tmc::rule m3_space]}]
foreach {first second sign} [list buf1_p buf2_p -1 buf3_p buf4_p 1] {
    set $first [sa::at_centre [set $first] [expr {$sign * $column_first}] $y]
    set row [sa::at_centre [set $second] [expr {$sign * $column_second}] $y]
    set drain [sa::track [set $first] sd [expr {$sign < 0 ? "XN" : "XBN"}]]
    set $second [sa::align $row sd VDD [expr {[lindex $drain 3] + $m2_space}]]
}
foreach name {enable_p prech_x prech_xb} {
    set $name [sa::flip [set $name]]
}
set enable_p [sa::at_centre $enable_p 0 $y]
set prech_x [sa::at_centre $prech_x [sa::mx $lane_di] $y]
set prech_xb [sa::at_centre $prech_xb $lane_di $y]
set p_rows [list $enable_p $prech_x $buf1_p $buf2_p $buf3_p $buf4_p]
set p_rows_top [tmc::max {*}[lmap row $p_rows {sa::top $row}]]
set n_top [sa::um [expr {$p_rows_top + $m1_space + $ring_width + $well_past_tap}]]
set nring [tmc::guard_ring sa_nring -type n -box [list [sa::mx $half] $n_bottom $half $n_top] \
    -width $ring_width -net VDD]
puts [format "layout: rings span %.3f x %.3f um" [expr {2 * $half}] $n_top]

# Routing

puts "layout: routing the supplies"

# Tie the VSS tracks to the ring
sa::to_ring $pring [sa::track $footer sd VSS]
sa::to_ring $pring [sa::track $nlatch gate VSS 1]

# Join each reset switch's VSS track to the latch pair's lower VSS track. The
# tracks overlap by less than a track width, so the join is a short bar along
# the latch pair's track.
set low_vss [sa::track $nlatch sd VSS 1]
foreach {row sign} [list $reset_x -1 $reset_xb 1] {
    lassign [sa::track $row sd VSS] x0 y0 x1 y1
    lassign $low_vss lx0 ly0 lx1 ly1
    set bar_y0 [expr {$ly1 - [tmc::rule m2_width]}]
    if {$sign < 0} {
        sa::rect m2 [expr {$x1 - $sa::pad}] $bar_y0 $lx0 $ly1
    } else {
        sa::rect m2 $lx1 $bar_y0 [expr {$x0 + $sa::pad}] $ly1
    }
}

# Tie the buffer rails to the nearer ring side. The first NMOS buffer's VSS
# track joins the second buffer's on metal 2 instead, because on its way to the
# ring it can run at the height of the second buffer's output track.
foreach {first second sign} [list $buf1_n $buf2_n -1 $buf3_n $buf4_n 1] {
    sa::to_side $pring [sa::track $second sd VSS] $sign
    sa::join_rails $second $first VSS $sign
}
foreach {row sign} [list $buf1_p -1 $buf2_p -1 $buf3_p 1 $buf4_p 1] {
    sa::to_side $nring [sa::track $row sd VDD] $sign
}

# Tie the VDD tracks to the ring
sa::bridge [sa::track $enable_p sd VDD] [sa::track $prech_x sd VDD]
sa::bridge [sa::track $enable_p sd VDD] [sa::track $prech_xb sd VDD]
sa::to_top $nring [sa::track $enable_p sd VDD] 0
sa::to_ring $nring [sa::track $pmos sd VDD]

puts "layout: routing the enable"

# Join the footer drain to the tail
set tail_x [sa::um [expr {$sa::reach - [sa::width $footer] / 2.0}]]
sa::riser $tail_x [sa::track $footer sd TAIL1] [sa::track $input sd TAIL1 1]

# Take SAE along the axis on metal 4, with its stack growing down from the
# gate track
sa::bridge [sa::track $footer gate SAE] [sa::track $enable_n gate SAE]
lassign [sa::track $footer gate SAE] x0 y0
lassign [sa::track $enable_n gate SAE] - - x1 y1
set sae_x [sa::um [expr {$tail_x + $sa::pitch}]]
set low [sa::stack $sae_x [list $x0 $y0 $x1 $y1] down]

# Place the SAEB stack a pitch beside the SAE stack on the enable switch's
# drain track. Its via 3 sits low on the pad, so that the SAEB bar keeps the
# metal 4 spacing from the SAE wire once the drain tracks fit over the strip
# and sit close under the gate track.
set saeb_x [sa::um [tmc::max [sa::diff_centre $enable_n] [expr {$sae_x + $sa::pitch}]]]
set saeb_n [sa::extend [sa::track $enable_n sd SAEB] [expr {$saeb_x + $sa::reach}]]
set bar_n [tmc::min [sa::stack_middle $saeb_n down] \
    [sa::um [expr {$low - 2 * $sa::m4_half - $sa::m4_space}]]]
set sae_p [sa::track $enable_p gate SAE]
sa::bridge $sae_p [sa::track $prech_x gate SAE]
sa::bridge $sae_p [sa::track $prech_xb gate SAE]
set high [sa::stack 0 $sae_p up]
sa::m4h $low $sae_x 0
sa::m4v 0 $low $high

# Take SAEB on metal 4 to both reset gates
sa::stack $saeb_x $saeb_n down $bar_n
set bar_p [sa::stack 0 [sa::track $enable_p sd SAEB] up]
# Each lane stacks onto the outer end of its reset gate track, to leave room
# for the buffer feeds inside it
set lane_saeb [sa::diff_centre $reset_xb]
set lane_saeb_m4 [sa::um [expr {[lindex [sa::track $reset_xb gate SAEB] 2] - $sa::reach}]]
foreach {row sign} [list $reset_x -1 $reset_xb 1] {
    set x [expr {$sign * $lane_saeb_m4}]
    sa::stack $x [sa::track $row gate SAEB] up
    sa::m4v $x $bar_n $bar_p
}
sa::m4h $bar_n [sa::mx $lane_saeb_m4] $lane_saeb_m4
sa::m4h $bar_p [sa::mx $lane_saeb_m4] $lane_saeb_m4

puts "layout: routing the latch"

# Join the latch straps across the ring gap. Both risers span from the lower
# end of the NMOS straps to the upper end of the PMOS straps, so that they are
# alike.
set y_jog [sa::um [expr {($p_top + $n_bottom) / 2.0}]]
set riser_low [tmc::min {*}[lmap net {X XB} {lindex [sa::strap $nlatch $net] 1}]]
set riser_high [tmc::max {*}[lmap net {X XB} {lindex [sa::strap $pmos $net] 3}]]
foreach net {X XB} {
    set low_strap [sa::strap $nlatch $net]
    set high_strap [sa::strap $pmos $net]
    set x_low [sa::um [lindex [sa::centre $low_strap] 0]]
    set x_high [sa::um [lindex [sa::centre $high_strap] 0]]
    sa::m3v $x_low $riser_low [expr {$y_jog + $sa::pad}]
    sa::rect m3 [expr {[tmc::min $x_low $x_high] - $sa::pad}] [expr {$y_jog - $sa::pad}] \
        [expr {[tmc::max $x_low $x_high] + $sa::pad}] [expr {$y_jog + $sa::pad}]
    sa::m3v $x_high [expr {$y_jog - $sa::pad}] $riser_high
}

# Join each reset drain to its latch node on the NMOS latch pair. Both links
# span the X and XB tracks, so that they see the same tracks.
set node_x [sa::um [expr {[lindex [sa::track $nlatch sd X] 2] - $sa::reach}]]
set link_y0 [expr {[tmc::min [lindex $x_track 1] [lindex $xb_track 1]] - $sa::lip}]
set link_y1 [expr {[tmc::max [lindex $x_track 3] [lindex $xb_track 3]] + $sa::lip}]
foreach {row net sign} [list $reset_x X -1 $reset_xb XB 1] {
    set x_reset [expr {$sign * $lane_saeb}]
    set x_node [expr {$sign * $node_x}]
    sa::via2 $x_reset [sa::track $row sd $net]
    sa::via2 $x_node [sa::track $nlatch sd $net]
    sa::rect m3 [expr {[tmc::min $x_reset $x_node] - $sa::pad}] $link_y0 \
        [expr {[tmc::max $x_reset $x_node] + $sa::pad}] $link_y1
}

# Join the first-stage drains: input pair, feed gates and precharge drains.
# Both lanes start at the lower drain track, so they have one length.
set di_bottom [tmc::min [lindex [sa::track $input sd DI] 1] [lindex [sa::track $input sd DIB] 1]]
foreach {net sign row} [list DI -1 $prech_x DIB 1 $prech_xb] {
    set x [expr {$sign * $lane_di}]
    sa::via2 $x [sa::track $input sd $net]
    sa::via2 $x [sa::track $pmos gate $net]
    set drain [sa::track $row sd $net]
    sa::via2 $x $drain
    sa::m3v $x [expr {$di_bottom - $sa::lip}] [expr {[lindex $drain 3] + $sa::lip}]
}

puts "layout: routing the buffers"
foreach {sign net inverted out first_n second_n first_p second_p} [list \
        -1 X XN OUT $buf1_n $buf2_n $buf1_p $buf2_p \
        1 XB XBN OUTB $buf3_n $buf4_n $buf3_p $buf4_p] {
    set x_first [expr {$sign * $column_first}]
    set x_second [expr {$sign * $column_second}]
    set reset [expr {$sign < 0 ? $reset_x : $reset_xb}]

    # Chain the NMOS buffers from the reset drain
    sa::bridge [sa::track $reset sd $net] [sa::track $first_n gate $net]
    sa::bridge [sa::track $first_n sd $inverted] [sa::track $second_n gate $inverted]

    # Feed the first PMOS buffer on metal 4 from the top of its latch riser,
    # so that the feed does not cross the PMOS strip a second time. The feed
    # lands a little inside the buffer's centre to keep clear of the SAEB lane.
    set x_riser [sa::um [lindex [sa::centre [sa::strap $pmos $net]] 0]]
    set x_feed [sa::um [expr {$x_first - $sign * 0.1}]]
    set y_feed [sa::um [expr {$riser_high - $sa::via3_half - $sa::via3_end}]]
    if {abs($x_feed) + $sa::m4_half + 0.3 > $lane_saeb_m4 - $sa::m4_half + 1e-6} {
        error "the buffer feed on metal 4 reaches the SAEB lane"
    }
    set gate_p [sa::track $first_p gate $net]
    sa::via3 $x_riser $y_feed
    sa::m3v $x_feed [expr {$y_feed - $sa::via3_half - $sa::via3_end}] [expr {[lindex $gate_p 3] + $sa::lip}]
    sa::via3 $x_feed $y_feed
    sa::via2 $x_feed $gate_p
    sa::m4h $y_feed $x_riser $x_feed

    # Take the inverted node up to the PMOS buffers
    set drain_p [sa::extend [sa::track $first_p sd $inverted] [expr {$x_second + $sign * $sa::reach}]]
    set gate_n [sa::track $second_n gate $inverted]
    set gate_second [sa::track $second_p gate $inverted]
    sa::via2 $x_second $gate_n
    sa::via2 $x_second $drain_p
    sa::via2 $x_second $gate_second
    sa::m3v $x_second [expr {[lindex $gate_n 1] - $sa::lip}] [expr {[lindex $gate_second 3] + $sa::lip}]

    # Bring the output to the cell edge
    set edge [expr {$sign * $half}]
    set x_edge [expr {$sign * ($half - $sa::reach)}]
    set drain_n [sa::extend [sa::track $second_n sd $out] $edge]
    set drain_out [sa::extend [sa::track $second_p sd $out] $edge]
    sa::riser $x_edge $drain_n $drain_out
}

# Label the ports
puts "layout: labelling the ports"
set label_length 0.3
foreach {name index sign} {BL 1 -1 BLB 2 1} {
    lassign [sa::track $input gate $name] x0 y0 x1 y1
    set end [expr {$sign < 0 ? $x0 : $x1}]
    set inner [expr {$end - $sign * $label_length}]
    sa::pin m2 $name $index [tmc::min $end $inner] $y0 [tmc::max $end $inner] $y1
}
lassign [sa::track $footer gate SAE] x0 y0 x1 y1
sa::pin m2 SAE 3 $x0 $y0 $x1 $y1
foreach {name index row sign} [list OUT 4 $buf2_n -1 OUTB 5 $buf4_n 1] {
    lassign [sa::track $row sd $name] - y0 - y1
    set edge [expr {$sign * $half}]
    set inner [expr {$edge - $sign * $label_length}]
    sa::pin m2 $name $index [tmc::min $edge $inner] $y0 [tmc::max $edge $inner] $y1
}
foreach {name index ring} [list VDD 6 $nring VSS 7 $pring] {
    lassign [sa::ring_side $ring -1] x0 y0 x1 y1
    set middle [expr {($y0 + $y1) / 2}]
    sa::pin m1 $name $index $x0 [expr {$middle - $label_length}] $x1 [expr {$middle + $label_length}]
}

# Save the cell and its rows, and write the GDS
puts "layout: saving"
select clear
file mkdir $layout_dir $gds_dir
load sense_amp -silent
set here [pwd]
cd $layout_dir
writeall force sense_amp {*}[cellname list children sense_amp]
cd $here
gds write [file join $gds_dir sense_amp.gds]
puts "layout: wrote [file join $layout_dir sense_amp.mag] and [file join $gds_dir sense_amp.gds]"
