# Write driver layout

package require tyrmatchcells

set root [pwd]
source [file join $root cells write_driver sizes.tcl]
set layout_dir [file join $root build layout]
set gds_dir [file join $root build gds]

namespace eval wd {
    variable reach [expr {[tmc::rule via2_size] / 2 + [tmc::rule m2_over_via2_one]}]
}

# Device sizes

proc wd::size {entry key} {
    tmc::size_of $::sizes $entry $key
}

# Routing

# Tie a track to the left (-1) or right (1) side of a ring. The track runs on
# in metal 2 past the via 1 towards the cell edge, as the via's end rule needs.
proc wd::to_side {ring rect sign} {
    lassign [lindex [dict get $ring ring] [expr {$sign < 0 ? 2 : 3}] 1] rx0 - rx1 -
    lassign $rect - y0 - y1
    set past [expr {[tmc::rule m2_over_via_one] - [tmc::rule m2_over_via]}]
    if {$sign < 0} {
        tmc::reach met2 $rect $rx0
        tmc::draw v1 [list [expr {$rx0 + $past}] $y0 $rx1 $y1]
    } else {
        tmc::reach met2 $rect $rx1
        tmc::draw v1 [list $rx0 $y0 [expr {$rx1 - $past}] $y1]
    }
}

# Start the top cell

puts "layout: write_driver"
drc off
foreach stale [glob -nocomplain -directory $layout_dir write_driver.mag wd_*.mag] {
    file delete $stale
}
cellname create write_driver
load write_driver -silent

# Check the finger counts that the drawing follows
foreach entry {enable data} {
    if {[wd::size $entry fingers] != 4} {
        error "$entry has [wd::size $entry fingers] fingers, the layout draws 4"
    }
    if {[wd::size $entry type] ne "n"} {
        error "$entry is of type [wd::size $entry type], the layout draws n"
    }
}

# Draw the data pair. DIN_B pulls MID, the series node under BL, and DIN pulls
# MIDB under BLB. Both sources and the dummies are on VSS.
puts "layout: drawing the data pair"
set data [tmc::pair wd_data -form full -type n -w [wd::size data w] -l [wd::size data l] \
    -gates {DIN_B DIN} -drains {MID MIDB} -source VSS -off VSS -at {0 0}]

# Draw the enable row above it, the BL units outside and the BLB units inside
# as in the data pair. Each unit has its bitline diffusion between its two
# gates, so BL and BLB carry the same junctions.
puts "layout: drawing the enable row"
set enable [tmc::row wd_enable -form full -type n -w [wd::size enable w] -l [wd::size enable l] \
    -pattern AA|BBBB|AA -gates {A WE B WE} \
    -sd {MID BL MID  MIDB BLB MIDB BLB MIDB  MID BL MID} -sdtracks {MID BL BLB MIDB}]

# Centre the enable row over the data pair, a metal 1 space above it. Both
# boxes are symmetric about their diffusions, so the diffusions line up too.
lassign [dict get $data bbox] x0 - x1 y1
set enable [tmc::place $enable [expr {($x0 + $x1) / 2.0}] [expr {$y1 + [tmc::rule m1_space]}]]

# Close the p-tap ring around both rows
puts "layout: drawing the ring"
set ring [tmc::guard_ring wd_ring -type p -net VSS -around [tmc::bounds [list $data $enable]]]
lassign [dict get $ring bbox] cx0 cy0 cx1 cy1
puts [format "layout: ring spans %.3f x %.3f um" [expr {$cx1 - $cx0}] [expr {$cy1 - $cy0}]]

# Routing

# Tie the data pair's source to both ring sides. Its metal 3 strap joins the
# source tracks to the dummies' gate tracks.
puts "layout: routing"
foreach sign {-1 1} {
    wd::to_side $ring [tmc::term $data VSS met2] $sign
}

# Join each series node on a metal 3 riser, MID at the left end of the rows
# and MIDB at the right end
foreach {net sign} {MID -1 MIDB 1} {
    set low [tmc::term $data $net met2]
    set high [tmc::term $enable $net met2]
    if {$sign < 0} {
        set x [expr {[tmc::max [lindex $low 0] [lindex $high 0]] + $wd::reach}]
    } else {
        set x [expr {[tmc::min [lindex $low 2] [lindex $high 2]] - $wd::reach}]
    }
    tmc::track_riser [tmc::on_grid $x] [list $low $high]
}

# Label the ports on their tracks and the ring
puts "layout: labelling the ports"
set index 0
foreach {row net} [list $enable BL $enable BLB $data DIN $data DIN_B $enable WE] {
    tmc::pin met2 $net [incr index] [tmc::term $row $net met2]
}
lassign [lindex [dict get $ring ring] 2 1] x0 y0 x1 y1
set middle [expr {($y0 + $y1) / 2.0}]
tmc::pin met1 VSS [incr index] [list $x0 [expr {$middle - 0.3}] $x1 [expr {$middle + 0.3}]]

# Save the cell and its rows, and write the GDS
puts "layout: saving"
select clear
file mkdir $layout_dir $gds_dir
load write_driver -silent
set here [pwd]
cd $layout_dir
writeall force write_driver {*}[cellname list children write_driver]
cd $here
gds write [file join $gds_dir write_driver.gds]
puts "layout: wrote [file join $layout_dir write_driver.mag] and [file join $gds_dir write_driver.gds]"
