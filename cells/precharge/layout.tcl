# Precharge layout

package require tyrmatchcells

set root [pwd]
source [file join $root cells precharge sizes.tcl]
set layout_dir [file join $root build layout]
set gds_dir [file join $root build gds]

namespace eval pc {}

# Device sizes

proc pc::size {entry key} {
    tmc::size_of $::sizes $entry $key
}

# Tie a track at x down to the bottom side of a ring with a metal 2 stub and
# via 1 on the ring's metal 1
proc pc::to_bottom {ring rect x} {
    lassign [lindex [dict get $ring ring] 0 1] - ry0 - ry1
    lassign $rect - y0 - y1
    set past [expr {[tmc::rule m2_over_via_one] - [tmc::rule m2_over_via]}]
    set half [expr {($y1 - $y0) / 2.0}]
    tmc::draw met2 [list [expr {$x - $half}] $ry0 [expr {$x + $half}] $y1]
    tmc::draw v1 [list [expr {$x - $half}] [expr {$ry0 + $past}] [expr {$x + $half}] $ry1]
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
# drawn with tmc::row in the full-width form from the same pattern, diffusions
# and track order.
puts "layout: drawing the precharge pair and the equaliser"
foreach {entry count} {precharge 4 equaliser 4} {
    if {[pc::size $entry fingers] != $count} {
        error "$entry has [pc::size $entry fingers] fingers, the layout draws $count"
    }
}
set pair [tmc::row pc_pair -form full -type [pc::size precharge type] -w [pc::size precharge w] \
    -l [pc::size precharge l] -pattern DAABBBBAAD -gates {A PRE_B B PRE_B D VDD} \
    -sd {VDD VDD BL VDD BLB VDD BLB VDD BL VDD VDD} \
    -gatetracks {PRE_B VDD} -sdtracks {VDD BL BLB VDD} -stubs own -alike {{BL BLB}}]

# Draw the equaliser as two rows of two fingers, BL BLB BL on the left of the
# pair and BLB BL BLB on its right, so that each line has two end diffusions
# and one inner diffusion of it. A row's track next to its strip lies under
# the ends of its PRE_B gates, so the left row puts BL there and the right row
# BLB, and PRE_B couples to both lines alike.
set equaliser_left [tmc::row pc_equaliser_left -form full -type [pc::size equaliser type] \
    -w [pc::size equaliser w] -l [pc::size equaliser l] -pattern EE -gates {E PRE_B} \
    -sd {BL BLB BL} -sdtracks {BL BLB BL} -stubs own -alike {{BL BLB}}]
set equaliser_right [tmc::row pc_equaliser_right -form full -type [pc::size equaliser type] \
    -w [pc::size equaliser w] -l [pc::size equaliser l] -pattern EE -gates {E PRE_B} \
    -sd {BLB BL BLB} -sdtracks {BLB BL BLB} -stubs own -alike {{BL BLB}}]

# Place each equaliser row beside the pair with its BL and BLB tracks level
# with the pair's, so that each line crosses the gap on a straight bridge.
# The gap holds the metal 2 jog of PRE_B with its spacing on both sides.
set gap [tmc::on_grid [expr {[tmc::rule m2_width] + 2 * [tmc::rule m2_space]}]]
lassign [dict get $pair bbox] pair_x0 - pair_x1
set pair_bl [lindex [tmc::term $pair BL met2] 1]
foreach {name sign} {equaliser_left -1 equaliser_right 1} {
    set row [set $name]
    lassign [dict get $row bbox] x0 - x1
    set dx [expr {$sign < 0 ? $pair_x0 - $gap - $x1 : $pair_x1 + $gap - $x0}]
    set $name [tmc::shift $row $dx [expr {$pair_bl - [lindex [tmc::term $row BL met2] 1]}]]
}

# Close the n-tap ring around the three rows
puts "layout: drawing the ring"
set ring [tmc::guard_ring pc_ring -type n -net VDD \
    -around [tmc::bounds [list $pair $equaliser_left $equaliser_right]]]

# Routing

puts "layout: routing"

# Bridge BL and BLB from the pair to each equaliser row
foreach row [list $equaliser_left $equaliser_right] {
    foreach net {BL BLB} {
        lassign [tmc::term $pair $net met2] ax0 y0 ax1 y1
        lassign [tmc::term $row $net met2] bx0 - bx1
        tmc::draw met2 [list [tmc::min $ax1 $bx1] $y0 [tmc::max $ax0 $bx0] $y1]
    }
}

# Join PRE_B of each equaliser row to the pair's with a jog in the middle
# of the gap
set pre [tmc::term $pair PRE_B met2]
foreach {row sign} [list $equaliser_left -1 $equaliser_right 1] {
    set edge [expr {$sign < 0 ? $pair_x0 : $pair_x1}]
    set x [expr {$edge + $sign * $gap / 2.0}]
    set half [expr {[tmc::rule m2_width] / 2.0}]
    set own [tmc::term $row PRE_B met2]
    tmc::reach met2 $pre [expr {$x - $sign * $half}]
    tmc::reach met2 $own [expr {$x + $sign * $half}]
    tmc::draw met2 [list [expr {$x - $half}] [tmc::min [lindex $own 1] [lindex $pre 1]] \
        [expr {$x + $half}] [tmc::max [lindex $own 3] [lindex $pre 3]]]
}

# Tie the pair's lowest VDD track down to the ring at two places mirrored
# about the pair's middle. The VDD wires of the pair join its other VDD tracks.
# A row lists its diffusion tracks ahead of its gate tracks, nearest the strip
# first, so the lowest VDD track is the second VDD terminal on metal 2.
set low [tmc::term $pair VDD met2 1]
set middle [expr {($pair_x0 + $pair_x1) / 2.0}]
set offset [expr {($pair_x1 - $pair_x0) / 4.0}]
foreach sign {-1 1} {
    pc::to_bottom $ring $low [tmc::on_grid [expr {$middle + $sign * $offset}]]
}

# Label the ports
puts "layout: labelling the ports"
set index 0
foreach net {BL BLB PRE_B} {
    tmc::pin met2 $net [incr index] [tmc::term $pair $net met2]
}
lassign [lindex [dict get $ring ring] 2 1] x0 y0 x1 y1
set middle [expr {($y0 + $y1) / 2.0}]
tmc::pin met1 VDD [incr index] [list $x0 [expr {$middle - 0.3}] $x1 [expr {$middle + 0.3}]]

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
