# Column mux layout

package require tyrmatchcells

set root [pwd]
source [file join $root cells column_mux sizes.tcl]
set layout_dir [file join $root build layout]
set gds_dir [file join $root build gds]

namespace eval cm {
    variable pad [expr {[tmc::rule via2_size] / 2 + [tmc::rule m3_over_via2]}]
    variable reach [expr {[tmc::rule via2_size] / 2 + [tmc::rule m2_over_via2_one]}]
    variable pitch [expr {2 * $pad + [tmc::rule m3_space]}]
}

# Device sizes

proc cm::size {entry key} {
    tmc::size_of $::sizes $entry $key
}

# Routing

# Start the top cell

puts "layout: column_mux"
drc off
foreach stale [glob -nocomplain -directory $layout_dir column_mux.mag cm_*.mag] {
    file delete $stale
}
cellname create column_mux
load column_mux -silent

# Draw the pass devices of one column and one type as a matched pair in the
# pattern of tmc::pair with -split 2, D AA D | E BB E | E BB E | D AA D. The BL
# device is A and the BLB device B. Both have their gate on the same select
# line, which tmc::pair refuses, so the row is drawn with tmc::row in the
# full-width form from the same pattern, diffusions, tracks and straps. Each
# piece's source is the column's line and its drain the amplifier's, and each
# dummy lies wholly on its piece's source, so LVS drops it and it stays off.
proc cm::pass_row {name entry gate line line_b} {
    if {[cm::size $entry fingers] != 4} {
        error "$entry has [cm::size $entry fingers] fingers, the layout draws 4"
    }
    set piece_a [list $line $line BL $line $line]
    set piece_b [list $line_b $line_b BLB $line_b $line_b]
    tmc::row $name -form full -type [cm::size $entry type] -w [cm::size $entry w] \
        -l [cm::size $entry l] -pattern DAAD|EBBE|EBBE|DAAD \
        -gates [list A $gate B $gate D $line E $line_b] \
        -sd [concat $piece_a $piece_b $piece_b $piece_a] \
        -gatetracks [list $line $gate $line_b] -sdtracks [list $line BL BLB $line_b] \
        -straps [list $line $line_b]
}

# Draw the rows with the same track order. The column line's track lies next
# to the strip under the ends of the gates, which couple it to the select
# line. The two rows of a column have opposite selects, so the line takes as
# much charge from one select edge as the other gives back when the column
# is switched.
puts "layout: drawing the pass devices"
set n1 [cm::pass_row cm_n1 pass_n SEL BL1 BLB1]
set n0 [cm::pass_row cm_n0 pass_n SEL_B BL0 BLB0]
set p0 [cm::pass_row cm_p0 pass_p SEL BL0 BLB0]
set p1 [cm::pass_row cm_p1 pass_p SEL_B BL1 BLB1]

# Floorplan
# The rows are centred on one axis, the NMOS rows of column 1 and column 0
# in a p-tap ring and above them the PMOS rows of column 0 and column 1 in an
# n-tap ring, so that the column 0 rows meet across the ring gap.
set row_space 0.3
set ring_width [tmc::max [expr {[tmc::rule licon_size] + 2 * [tmc::rule diff_over_licon_one]}] \
    [tmc::rule diff_width]]
set clearance [tmc::max [tmc::rule diff_space] [tmc::rule poly_tap_space] [tmc::rule li_space] \
    [tmc::rule m1_space] [tmc::rule ptap_nwell_space]]
set margin_p [expr {$ring_width + $clearance}]
set margin_n [expr {[tmc::rule nwell_over_ntap] + $ring_width + $clearance}]

# Place the select risers outside the widest row, with the metal 2 spacing
# between a row's end and the riser's pad on the extended track
set widest [tmc::max {*}[lmap row [list $n0 $n1 $p0 $p1] {
    lassign [dict get $row bbox] x0 - x1
    expr {$x1 - $x0}
}]]
set select_x [tmc::on_grid [expr {$widest / 2.0 + [tmc::rule m2_space] + $cm::reach}]]
set half [tmc::on_grid [expr {$select_x + $cm::pad + $margin_n}]]

puts "layout: placing the rows"
set n1 [tmc::place $n1 0 $margin_p]
set n0 [tmc::place $n0 0 [expr {[lindex [dict get $n1 bbox] 3] + $row_space}]]
set p_top [tmc::on_grid [expr {[lindex [dict get $n0 bbox] 3] + $margin_p}]]
set n_bottom [tmc::on_grid [expr {$p_top + [tmc::rule ptap_nwell_space]}]]
set p0 [tmc::place $p0 0 [expr {$n_bottom + $margin_n}]]
set p1 [tmc::place $p1 0 [expr {[lindex [dict get $p0 bbox] 3] + $row_space}]]
set n_top [tmc::on_grid [expr {[lindex [dict get $p1 bbox] 3] + $margin_n}]]

puts "layout: drawing the rings"
set pring [tmc::guard_ring cm_pring -type p -box [list -$half 0 $half $p_top] -net VSS]
set nring [tmc::guard_ring cm_nring -type n -box [list -$half $n_bottom $half $n_top] -net VDD]
puts [format "layout: rings span %.3f x %.3f um" [expr {2 * $half}] $n_top]

# Routing

# Place the line risers on a metal 3 pitch outwards from the rows' straps,
# BL-side nets to the left of the axis and BLB-side nets mirrored to the right.
# A row lists its diffusion tracks ahead of its gate tracks, so the first metal
# 2 terminal of a column line is its diffusion track.
puts "layout: routing the lines"
set strap_edge 0
foreach row [list $n0 $n1 $p0 $p1] {
    dict for {net items} [dict get $row terms] {
        foreach item $items {
            lassign $item layer rect
            if {$layer eq "met3"} {
                lassign $rect x0 - x1
                set strap_edge [tmc::max $strap_edge [expr {abs($x0)}] [expr {abs($x1)}]]
            }
        }
    }
}
set first_x [tmc::on_grid [expr {$strap_edge + [tmc::rule m3_space] + $cm::pad}]]
set risers {}
foreach {net rows index} {BL {n1 n0 p0 p1} 0 BL0 {n0 p0} 1 BL1 {n1 p1} 2} {
    set mirror [string map {BL BLB} $net]
    foreach name [list $net $mirror] sign {-1 1} {
        set x [tmc::on_grid [expr {$sign * ($first_x + $index * $cm::pitch)}]]
        set tracks [lmap row $rows {tmc::term [set $row] $name met2}]
        dict set risers $name [tmc::track_riser $x $tracks]
    }
}

# Take each select line out to a riser beyond the rows' ends, SEL on the left
# and SEL_B on the right. Both ends of every row are A pieces, so each select
# passes the BL-side pieces of the rows alike.
puts "layout: routing the selects"
foreach {net sign rows} {SEL -1 {n1 p0} SEL_B 1 {n0 p1}} {
    set x [expr {$sign * $select_x}]
    set end [expr {$x + $sign * $cm::reach}]
    set tracks [lmap row $rows {tmc::reach met2 [tmc::term [set $row] $net met2] $end}]
    dict set risers $net [tmc::track_riser $x $tracks]
}

# Label the ports on their risers and the rails on the rings
puts "layout: labelling the ports"
set index 0
foreach net {BL0 BLB0 BL1 BLB1 BL BLB SEL SEL_B} {
    lassign [dict get $risers $net] x0 y0 x1 y1
    set middle [expr {($y0 + $y1) / 2.0}]
    tmc::pin met3 $net [incr index] [list $x0 [expr {$middle - 0.3}] $x1 [expr {$middle + 0.3}]]
}
foreach {net ring} [list VDD $nring VSS $pring] {
    lassign [lindex [dict get $ring ring] 2 1] x0 y0 x1 y1
    set middle [expr {($y0 + $y1) / 2.0}]
    tmc::pin met1 $net [incr index] [list $x0 [expr {$middle - 0.3}] $x1 [expr {$middle + 0.3}]]
}

# Save the cell and its rows, and write the GDS
puts "layout: saving"
select clear
file mkdir $layout_dir $gds_dir
load column_mux -silent
set here [pwd]
cd $layout_dir
writeall force column_mux {*}[cellname list children column_mux]
cd $here
gds write [file join $gds_dir column_mux.gds]
puts "layout: wrote [file join $layout_dir column_mux.mag] and [file join $gds_dir column_mux.gds]"
