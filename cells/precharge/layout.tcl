# Precharge layout

package require tyrmatchcells

set root [pwd]
source [file join $root cells precharge sizes.tcl]
set layout_dir [file join $root build layout]
set gds_dir [file join $root build gds]

namespace eval pc {}

# Device sizes

proc pc::size {entry key} {
    global sizes
    if {![dict exists $sizes $entry $key]} {
        error "sizes.tcl has no $key for $entry"
    }
    dict get $sizes $entry $key
}

# Geometry in micrometres

proc pc::um {value} {
    set grid [tmc::rule grid]
    format %.3f [expr {round($value / $grid) * $grid}]
}

# Magic's box and move commands take internal units marked with an i
proc pc::internal {args} {
    lmap value $args {format %di [tmc::du [pc::um $value]]}
}

proc pc::rect {layer x0 y0 x1 y1} {
    box values {*}[pc::internal $x0 $y0 $x1 $y1]
    paint $layer
}

proc pc::pin {layer name index x0 y0 x1 y1} {
    pc::rect $layer $x0 $y0 $x1 $y1
    box values {*}[pc::internal $x0 $y0 $x1 $y1]
    label $name c $layer
    port make $index
}

# Track of a net on one side of a row (sd or gate), counted from the strip
proc pc::track {result side net {index 0}} {
    set found [lsearch -all -inline -index 0 [dict get $result ${side}_tracks] $net]
    if {[llength $found] <= $index} {
        error "[dict get $result cell] has no $side track $net"
    }
    lindex $found $index 1
}

# Move a placed row and its result dict
proc pc::shift {result dx dy} {
    select cell [dict get $result use]
    move {*}[pc::internal $dx $dy]
    select clear
    tmc::translate $result $dx $dy
}

# Extend a track with metal 2 to x
proc pc::extend {rect x} {
    lassign $rect x0 y0 x1 y1
    pc::rect m2 [tmc::min $x0 $x] $y0 [tmc::max $x1 $x] $y1
}

# Tie a track at x down to the bottom side of a ring with a metal 2 stub and
# via 1 on the ring's metal 1
proc pc::to_bottom {ring rect x} {
    lassign [lindex [dict get $ring ring] 0 1] - ry0 - ry1
    lassign $rect - y0 - y1
    set past [expr {[tmc::rule m2_over_via_one] - [tmc::rule m2_over_via]}]
    set half [expr {($y1 - $y0) / 2.0}]
    pc::rect m2 [expr {$x - $half}] $ry0 [expr {$x + $half}] $y1
    pc::rect v1 [expr {$x - $half}] [expr {$ry0 + $past}] [expr {$x + $half}] $ry1
}

# Start the top cell

puts "layout: precharge"
drc off
foreach stale [glob -nocomplain -directory $layout_dir precharge.mag pc_*.mag] {
    file delete $stale
}
cellname create precharge
load precharge -silent

# Draw the precharge pair in the pattern of tmc::pair, D AA BBBB AA D, with
# its dummies' gates and diffusions on VDD so that LVS drops them. Both of its
# devices have their gate on PRE_B, which tmc::pair refuses, so the pair is
# drawn with tmc::row from the same pattern, diffusions and track order.
puts "layout: drawing the precharge pair and the equaliser"
foreach {entry count} {precharge 4 equaliser 4} {
    if {[pc::size $entry fingers] != $count} {
        error "$entry has [pc::size $entry fingers] fingers, the layout draws $count"
    }
}
set pair [tmc::row pc_pair -type [pc::size precharge type] -w [pc::size precharge w] \
    -l [pc::size precharge l] -pattern DAABBBBAAD -gates {A PRE_B B PRE_B D VDD} \
    -sd {VDD VDD BL VDD BLB VDD BLB VDD BL VDD VDD} \
    -gatetracks {PRE_B VDD} -sdtracks {VDD BL BLB VDD} -stubs own -alike {{BL BLB}}]

# Draw the equaliser as two rows of two fingers, BL BLB BL on the left of the
# pair and BLB BL BLB on its right, so that each line has two end diffusions
# and one inner diffusion of it. A row's track next to its strip lies under
# the ends of its PRE_B gates, so the left row puts BL there and the right row
# BLB, and PRE_B couples to both lines alike.
set equaliser_left [tmc::row pc_equaliser_left -type [pc::size equaliser type] \
    -w [pc::size equaliser w] -l [pc::size equaliser l] -pattern EE -gates {E PRE_B} \
    -sd {BL BLB BL} -sdtracks {BL BLB BL} -stubs own -alike {{BL BLB}}]
set equaliser_right [tmc::row pc_equaliser_right -type [pc::size equaliser type] \
    -w [pc::size equaliser w] -l [pc::size equaliser l] -pattern EE -gates {E PRE_B} \
    -sd {BLB BL BLB} -sdtracks {BLB BL BLB} -stubs own -alike {{BL BLB}}]

# Place each equaliser row beside the pair with its BL and BLB tracks level
# with the pair's, so that each line crosses the gap on a straight bridge.
# The gap holds the metal 2 jog of PRE_B with its spacing on both sides.
set gap [pc::um [expr {[tmc::rule m2_width] + 2 * [tmc::rule m2_space]}]]
lassign [dict get $pair bbox] pair_x0 - pair_x1
set pair_bl [lindex [pc::track $pair sd BL] 1]
foreach {name sign} {equaliser_left -1 equaliser_right 1} {
    set row [set $name]
    lassign [dict get $row bbox] x0 - x1
    set dx [expr {$sign < 0 ? $pair_x0 - $gap - $x1 : $pair_x1 + $gap - $x0}]
    set $name [pc::shift $row $dx [expr {$pair_bl - [lindex [pc::track $row sd BL] 1]}]]
}

# Close the n-tap ring around the three rows
puts "layout: drawing the ring"
lassign [dict get $equaliser_left bbox] x0
lassign [dict get $equaliser_right bbox] - - x1
set y0 [tmc::min {*}[lmap row [list $pair $equaliser_left $equaliser_right] {lindex [dict get $row bbox] 1}]]
set y1 [tmc::max {*}[lmap row [list $pair $equaliser_left $equaliser_right] {lindex [dict get $row bbox] 3}]]
set ring [tmc::guard_ring pc_ring -type n -net VDD -around [list $x0 $y0 $x1 $y1]]

# Routing

puts "layout: routing"

# Bridge BL and BLB from the pair to each equaliser row
foreach row [list $equaliser_left $equaliser_right] {
    foreach net {BL BLB} {
        lassign [pc::track $pair sd $net] ax0 y0 ax1 y1
        lassign [pc::track $row sd $net] bx0 - bx1
        pc::rect m2 [tmc::min $ax1 $bx1] $y0 [tmc::max $ax0 $bx0] $y1
    }
}

# Join PRE_B of each equaliser row to the pair's with a jog in the middle
# of the gap
set pre [pc::track $pair gate PRE_B]
foreach {row sign} [list $equaliser_left -1 $equaliser_right 1] {
    set edge [expr {$sign < 0 ? $pair_x0 : $pair_x1}]
    set x [expr {$edge + $sign * $gap / 2.0}]
    set half [expr {[tmc::rule m2_width] / 2.0}]
    set own [pc::track $row gate PRE_B]
    pc::extend $pre [expr {$x - $sign * $half}]
    pc::extend $own [expr {$x + $sign * $half}]
    pc::rect m2 [expr {$x - $half}] [tmc::min [lindex $own 1] [lindex $pre 1]] \
        [expr {$x + $half}] [tmc::max [lindex $own 3] [lindex $pre 3]]
}

# Tie the pair's lowest VDD track down to the ring at two places mirrored
# about the pair's middle. The VDD wires of the pair join its other VDD tracks.
set low [pc::track $pair sd VDD 1]
set middle [expr {($pair_x0 + $pair_x1) / 2.0}]
set offset [expr {($pair_x1 - $pair_x0) / 4.0}]
foreach sign {-1 1} {
    pc::to_bottom $ring $low [pc::um [expr {$middle + $sign * $offset}]]
}

# Label the ports
puts "layout: labelling the ports"
set index 0
foreach {side net} {sd BL sd BLB gate PRE_B} {
    pc::pin m2 $net [incr index] {*}[pc::track $pair $side $net]
}
lassign [lindex [dict get $ring ring] 2 1] x0 y0 x1 y1
set middle [expr {($y0 + $y1) / 2.0}]
pc::pin m1 VDD [incr index] $x0 [expr {$middle - 0.3}] $x1 [expr {$middle + 0.3}]

# Save the cell and its rows, and write the GDS
puts "layout: saving"
select clear
file mkdir $layout_dir $gds_dir
load precharge -silent
set here [pwd]
cd $layout_dir
writeall force precharge {*}[cellname list children precharge]
cd $here
gds write [file join $gds_dir precharge.gds]
puts "layout: wrote [file join $layout_dir precharge.mag] and [file join $gds_dir precharge.gds]"
