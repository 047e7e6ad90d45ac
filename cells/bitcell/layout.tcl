# Bitcell layout

package require tyrmatchcells

set root [pwd]
source [file join $root cells bitcell sizes.tcl]
set layout_dir [file join $root build layout]
set gds_dir [file join $root build gds]

# The library's rows draw only low-threshold devices, each gate with its own
# contact and tracks, so this cell paints its six standard-threshold devices
# itself from mask types, with the values of the library's rule table.
namespace eval bc {
    variable shapes {}
    variable labels {}
    variable base 0

    # Contacts are painted last, so that they replace the layers they join
    variable order {nwell ndiff pdiff psd nsd poly nmos pmos li m1 m2 ndc pdc psc nsc pc mcon v1}
}

# Device sizes

proc bc::size {entry key} {
    tmc::size_of $::sizes $entry $key
}

# Geometry in micrometres

proc bc::ceil {value} {
    set grid [tmc::rule grid]
    format %.3f [expr {ceil($value / $grid - 1e-6) * $grid}]
}

# Mirror x about the middle of the cell
proc bc::mx {x} {
    global width
    expr {$width - $x}
}

proc bc::rect {layer x0 y0 x1 y1} {
    variable shapes
    lappend shapes [list $layer [lmap value [list $x0 $y0 $x1 $y1] {tmc::on_grid $value}]]
}

proc bc::pin {layer name index x0 y0 x1 y1} {
    variable labels
    lappend labels [list $layer $name $index [lmap value [list $x0 $y0 $x1 $y1] {tmc::on_grid $value}]]
}

# Name a node with a label that is not a port
proc bc::node {layer name x0 y0 x1 y1} {
    bc::pin $layer $name {} $x0 $y0 $x1 $y1
}

# Refuse a layout whose spacing falls short of a rule
proc bc::need {what value least} {
    if {$value < $least - 1e-6} {
        error "$what is [tmc::on_grid $value] um, below [tmc::on_grid $least] um"
    }
}

# Paint every shape and label, moved up by the base so that the cell starts at y = 0
proc bc::paint_all {} {
    variable shapes
    variable labels
    variable order
    variable base
    tmc::CheckGrid
    foreach layer $order {
        foreach shape $shapes {
            lassign $shape type rect
            if {$type ne $layer} continue
            lassign $rect x0 y0 x1 y1
            tmc::draw $type [list $x0 [expr {$y0 + $base}] $x1 [expr {$y1 + $base}]]
        }
    }
    tmc::InternalUnits {
        foreach item $labels {
            lassign $item layer name index rect
            lassign $rect x0 y0 x1 y1
            box values [tmc::du $x0] [tmc::du [expr {$y0 + $base}]] \
                [tmc::du $x1] [tmc::du [expr {$y1 + $base}]]
            label $name c $layer
            if {$index ne ""} {
                port make $index
            }
        }
    }
}

# Sizes

puts "layout: bitcell"
foreach {entry type} {access n down n up p} {
    if {[bc::size $entry type] ne $type} {
        error "the $entry device must be of type $type"
    }
    if {[bc::size $entry w] < [tmc::rule fet_width] - 1e-6} {
        error "the $entry device is [bc::size $entry w] um wide, below [tmc::rule fet_width] um\
            ([tmc::rule_name fet_width])"
    }
    if {[bc::size $entry l] < [tmc::rule poly_width] - 1e-6} {
        error "the $entry device is [bc::size $entry l] um long, below [tmc::rule poly_width] um\
            ([tmc::rule_name poly_width])"
    }
}
set access_w [bc::size access w]
set access_l [bc::size access l]
set down_w [bc::size down w]
set down_l [bc::size down l]
set up_w [bc::size up w]
set up_l [bc::size up l]

# Each inverter's pull-up and pull-down share one poly line
if {abs($down_l - $up_l) > 1e-6} {
    error "the pull-down and pull-up must have one gate length, got $down_l and $up_l"
}
if {$down_w < $access_w} {
    error "the pull-down ($down_w um) must be at least as wide as the access device ($access_w um)"
}

# Rule values
set licon [tmc::rule licon_size]
set gate_space [tmc::rule licon_gate_space]
set diff_over [tmc::rule diff_over_licon]
set diff_over_one [tmc::rule diff_over_licon_one]
set diff_past [tmc::rule diff_past_gate]
set endcap [tmc::rule poly_past_diff]
set poly_diff [tmc::rule poly_diff_space]
set poly_space [tmc::rule poly_space]
set poly_over [tmc::rule poly_over_licon]
set poly_over_one [tmc::rule poly_over_licon_one]
set pc_ndiff [tmc::rule polycont_diff_space]
set pc_pdiff [tmc::rule polycont_pdiff_space]
set li_space [tmc::rule li_space]
set li_over_one [tmc::rule li_over_licon_one]
set diff_space [tmc::rule diff_space]
set tap_over_one [tmc::rule tap_over_licon_one]
set tap_height [expr {$licon + 2 * $diff_over_one}]
set m1_space [tmc::rule m1_space]
set m1_over [tmc::rule m1_over_mcon]
set m1_over_one [tmc::rule m1_over_mcon_one]
set via_pad [expr {[tmc::rule via_size] + 2 * [tmc::rule m1_over_via]}]
set via_extra [expr {[tmc::rule m1_over_via_one] - [tmc::rule m1_over_via]}]

# Keep diffusion and taps half a diffusion space inside the sides and the
# bottom of the cell, and the bitlines half a metal 2 space, so that mirrored
# copies abut
set margin [expr {$diff_space / 2}]

# Place the gates along x
# The strip reads BL, access gate, Q, pull-down gate, VSS, pull-down gate,
# QB, access gate, BLB. The diffusion steps up from the access width to the
# pull-down width beside the Q contact, far enough from the access gate's
# end cap and from the pull-down gate for both rules.
set end [tmc::max $diff_past [expr {$diff_over + $licon + $gate_space}]]
set wl_x0 [expr {$margin + $end}]
set wl_x1 [expr {$wl_x0 + $access_l}]
set gl_x0 [bc::ceil [expr {$wl_x1 + [tmc::max [expr {$poly_diff + $diff_past}] \
    [expr {2 * $gate_space + $licon}]]}]]
set gl_x1 [expr {$gl_x0 + $down_l}]
set inner [expr {$licon + 2 * $gate_space}]
set gr_x0 [expr {$gl_x1 + $inner}]
set gr_x1 [expr {$gr_x0 + $down_l}]
set width [expr {$gr_x1 + $gl_x0}]
set strip_x0 $margin
set strip_x1 [expr {$width - $margin}]
set step_l [expr {$wl_x1 + $poly_diff}]
set wr_x0 [bc::mx $wl_x1]
set wr_x1 [bc::mx $wl_x0]
set step_r [bc::mx $step_l]

# Place the contact columns
set bl_x0 [expr {$margin + $diff_over}]
set q_x0 [expr {$gl_x0 - $gate_space - $licon}]
set vss_x0 [expr {$gl_x1 + $gate_space}]
set qb_x0 [bc::mx [expr {$q_x0 + $licon}]]
set blb_x0 [bc::mx [expr {$bl_x0 + $licon}]]

# Place the rows along y, from the n strip at y = 0
# GR's contact sits on the lower row with the Q branch, GL's on the upper row
# with the QB branch, so the two cross-couplings pass each other in local
# interconnect. Each contact is pushed away from the middle just enough to
# keep the two contact pads a poly space apart.
set row_low [tmc::max [expr {$down_w + $pc_ndiff}] \
    [expr {$down_w - $diff_over_one + $li_over_one + $li_space}]]
set row_high [expr {$row_low + $licon + $li_space}]
set p_y0 [expr {$row_high + $licon + $pc_pdiff}]
set p_y1 [expr {$p_y0 + $up_w}]
set gl_centre [expr {($gl_x0 + $gl_x1) / 2.0}]
set gr_centre [expr {($gr_x0 + $gr_x1) / 2.0}]
set shift [bc::ceil [tmc::max 0 [expr {($poly_space + $licon + 2 * $poly_over \
    - ($gr_centre - $gl_centre)) / 2}]]]
set gl_pc_x0 [expr {$gl_centre - $shift - $licon / 2}]
set gr_pc_x0 [expr {$gr_centre + $shift - $licon / 2}]
set gl_pad_x1 [tmc::max [expr {$gl_pc_x0 + $licon + $poly_over}] $gl_x1]
set gr_pad_x0 [tmc::min [expr {$gr_pc_x0 - $poly_over}] $gr_x0]
bc::need "space from GL's contact pad to GR" [expr {$gr_x0 - $gl_pad_x1}] $poly_space
bc::need "space between the contact pads of GL and GR" [expr {$gr_pad_x0 - $gl_pad_x1}] $poly_space
bc::need "space from GR's contact pad to the n strip" [expr {$row_low - $poly_over_one - $down_w}] $poly_diff

# Each branch covers its gate contact from the middle side, and the contact's
# local interconnect goes on past it on the far side by the one-direction
# enclosure, so the storage-node bars stand that much further out
set q_bar_x1 [expr {$gl_pc_x0 - $li_over_one - $li_space}]
set q_bar_x0 [expr {$q_bar_x1 - $licon}]
set qb_bar_x0 [expr {$gr_pc_x0 + $licon + $li_over_one + $li_space}]
set qb_bar_x1 [expr {$qb_bar_x0 + $licon}]

# Place the word-line contacts and the word line below the n strip, and the
# VSS rail below them
set wl_pc_y1 [expr {-$pc_ndiff}]
set wl_pc_y0 [expr {$wl_pc_y1 - $licon}]
set wl_m1_y0 [expr {$wl_pc_y0 - $m1_over}]
set wl_m1_y1 [expr {$wl_pc_y1 + $m1_over}]
set rail_y1 [expr {$wl_m1_y0 - $m1_space}]
set bottom [expr {$rail_y1 - $licon - 2 * $m1_over}]

# Place the p-tap between the word-line contacts, under the word line
set wl_pc_x1 [expr {($wl_x0 + $wl_x1 + $licon) / 2}]
set ptap_x0 [bc::ceil [tmc::max [expr {$wl_pc_x1 + $pc_pdiff}] \
    [expr {$wl_pc_x1 + $poly_over + [tmc::rule poly_tap_space]}]]]
set ptap_y1 [expr {-[tmc::max $diff_space [expr {$endcap + [tmc::rule poly_tap_space]}]]}]
set ptap_y0 [expr {$ptap_y1 - $tap_height}]
bc::need "space from the p-tap to the cell bottom" [expr {$ptap_y0 - $bottom}] $margin

# Place the n-tap above the p strip, under the VDD rail
set ntap_y0 [expr {$p_y1 + [tmc::max $diff_space [expr {$endcap + [tmc::rule poly_tap_space]}]]}]
set ntap_y1 [expr {$ntap_y0 + $tap_height}]
set well_y0 [expr {$p_y0 - [tmc::rule nwell_over_pdiff]}]
set well_y1 [expr {$ntap_y1 + [tmc::rule nwell_over_ntap]}]
bc::need "space from the n strip to the n-well" [expr {$well_y0 - $down_w}] [tmc::rule ndiff_nwell_space]
set bc::base [expr {-$bottom}]
set contact_y0 $diff_over_one
set contact_y1 [expr {$contact_y0 + $licon}]
bc::need "space from the BL contact to the word-line contact" \
    [expr {$contact_y0 - $li_over_one - $wl_pc_y1}] $li_space
bc::need "space from the QB jog to the BLB contact" \
    [expr {$row_low - $li_space - $licon - ($contact_y1 + $li_over_one)}] $li_space

# Draw the n strip
puts "layout: drawing the devices"
bc::rect ndiff $strip_x0 0 $strip_x1 $access_w
bc::rect ndiff $step_l 0 $step_r $down_w
foreach {x0 x1 w} [list $wl_x0 $wl_x1 $access_w $gl_x0 $gl_x1 $down_w \
                       $gr_x0 $gr_x1 $down_w $wr_x0 $wr_x1 $access_w] {
    bc::rect nmos $x0 0 $x1 $w
}

# Draw the p strip
set p_x0 [expr {$gl_x0 - $end}]
set p_x1 [bc::mx $p_x0]
bc::rect pdiff $p_x0 $p_y0 $p_x1 $p_y1
foreach {x0 x1} [list $gl_x0 $gl_x1 $gr_x0 $gr_x1] {
    bc::rect pmos $x0 $p_y0 $x1 $p_y1
}
bc::rect nwell 0 $well_y0 $width $well_y1

# Draw the inverter gates and their contacts
foreach {x0 x1} [list $gl_x0 $gl_x1 $gr_x0 $gr_x1] {
    bc::rect poly $x0 -$endcap $x1 [expr {$p_y1 + $endcap}]
}
foreach {pc_x0 y0 x0 x1} [list $gl_pc_x0 $row_high $gl_x0 $gl_x1 $gr_pc_x0 $row_low $gr_x0 $gr_x1] {
    set y1 [expr {$y0 + $licon}]
    bc::rect poly [tmc::min [expr {$pc_x0 - $poly_over}] $x0] [expr {$y0 - $poly_over_one}] \
        [tmc::max [expr {$pc_x0 + $licon + $poly_over}] $x1] [expr {$y1 + $poly_over_one}]
    bc::rect pc $pc_x0 $y0 [expr {$pc_x0 + $licon}] $y1
}

# Draw the access gates and their contacts below the strip
foreach {x0 x1} [list $wl_x0 $wl_x1 $wr_x0 $wr_x1] {
    set pc_x0 [expr {($x0 + $x1 - $licon) / 2}]
    set pc_x1 [expr {$pc_x0 + $licon}]
    bc::rect poly $x0 $wl_pc_y0 $x1 [expr {$access_w + $endcap}]
    bc::rect poly [expr {$pc_x0 - $poly_over}] [expr {$wl_pc_y0 - $poly_over_one}] \
        [expr {$pc_x1 + $poly_over}] [expr {$wl_pc_y1 + $poly_over_one}]
    bc::rect pc $pc_x0 $wl_pc_y0 $pc_x1 $wl_pc_y1
    bc::rect li [expr {$pc_x0 - $li_over_one}] $wl_pc_y0 [expr {$pc_x1 + $li_over_one}] $wl_pc_y1
    bc::rect mcon $pc_x0 $wl_pc_y0 $pc_x1 $wl_pc_y1
}
bc::rect m1 0 $wl_m1_y0 $width $wl_m1_y1

# Contact the diffusions
# The contacts beside the access gates hold one cut low in the strip, where it
# is only as wide as the access device and clear of the word-line contacts.
puts "layout: wiring"
foreach x0 [list $bl_x0 $q_x0 $qb_x0 $blb_x0] {
    bc::rect ndc $x0 $contact_y0 [expr {$x0 + $licon}] $contact_y1
}
bc::rect ndc $vss_x0 $diff_over_one [expr {$vss_x0 + $licon}] [expr {$down_w - $diff_over_one}]
set p_contact_y0 [expr {$p_y0 + $diff_over_one}]
set p_contact_y1 [expr {$p_y1 - $diff_over_one}]
foreach x0 [list $q_x0 $vss_x0 $qb_x0] {
    bc::rect pdc $x0 $p_contact_y0 [expr {$x0 + $licon}] $p_contact_y1
}
set p_li_y0 [expr {$p_contact_y0 - $li_over_one}]
set p_li_y1 [expr {$p_contact_y1 + $li_over_one}]

# Join Q to its contacts and to GR's contact
bc::rect li $q_x0 [expr {$contact_y0 - $li_over_one}] [expr {$q_x0 + $licon}] [expr {$row_low + $licon}]
bc::rect li $q_bar_x0 $row_low [expr {$gr_pc_x0 + $licon + $li_over_one}] [expr {$row_low + $licon}]
bc::rect li $q_bar_x0 $row_low $q_bar_x1 $p_li_y1
bc::rect li $q_bar_x0 $p_li_y0 [expr {$q_x0 + $licon}] $p_li_y1

# Join QB to its contacts and to GL's contact
set jog_y1 [expr {$row_low - $li_space}]
set jog_y0 [expr {$jog_y1 - $licon}]
bc::rect li $qb_x0 [expr {$contact_y0 - $li_over_one}] [expr {$qb_x0 + $licon}] $jog_y1
bc::rect li $qb_x0 $jog_y0 $qb_bar_x1 $jog_y1
bc::rect li $qb_bar_x0 $jog_y0 $qb_bar_x1 $p_li_y1
bc::rect li [expr {$gl_pc_x0 - $li_over_one}] $row_high $qb_bar_x1 [expr {$row_high + $licon}]
bc::rect li $qb_x0 $p_li_y0 $qb_bar_x1 $p_li_y1

# Take the bitlines up to metal 2 near the cell sides
set bitlines {}
foreach {name x0} [list BL $bl_x0 BLB $blb_x0] {
    set x1 [expr {$x0 + $licon}]
    bc::rect li $x0 [expr {$contact_y0 - $li_over_one}] $x1 [expr {$contact_y1 + $li_over_one}]
    bc::rect mcon $x0 $contact_y0 $x1 $contact_y1
    set line_x0 [expr {($x0 + $x1 - $via_pad) / 2}]
    set line_x1 [expr {$line_x0 + $via_pad}]
    bc::need "space from $name to the cell side" [tmc::min $line_x0 [expr {$width - $line_x1}]] \
        [expr {[tmc::rule m2_space] / 2}]
    set pad_y0 [expr {$contact_y0 - $m1_over_one}]
    set pad_y1 [bc::ceil [tmc::max [expr {$contact_y1 + $m1_over_one}] \
        [expr {$pad_y0 + $via_pad + 2 * $via_extra}] \
        [expr {$pad_y0 + [tmc::rule m1_area] / $via_pad}]]]
    bc::rect m1 $line_x0 $pad_y0 $line_x1 $pad_y1
    set via_y0 [expr {($pad_y0 + $pad_y1 - $via_pad) / 2}]
    bc::rect v1 $line_x0 $via_y0 $line_x1 [expr {$via_y0 + $via_pad}]
    bc::rect m2 $line_x0 $bottom $line_x1 $well_y1
    dict set bitlines $name [list $line_x0 $bottom $line_x1 $well_y1]
}
bc::need "space from the bitline pads to the word line" \
    [expr {$contact_y0 - $m1_over_one - $wl_m1_y1}] $m1_space

# Tie VSS to the p-tap and VDD to the n-tap
foreach {tap contact x0 y0 y1} [list psd psc $ptap_x0 $ptap_y0 $ptap_y1 \
        nsd nsc [tmc::rule nwell_over_ntap] $ntap_y0 $ntap_y1] {
    set x1 [expr {$width - $x0}]
    set cut_x0 [expr {$x0 + $tap_over_one}]
    set cut_x1 [expr {$x1 - $tap_over_one}]
    set cut_y0 [expr {$y0 + $diff_over_one}]
    set cut_y1 [expr {$y1 - $diff_over_one}]
    bc::rect $tap $x0 $y0 $x1 $y1
    bc::rect $contact $cut_x0 $cut_y0 $cut_x1 $cut_y1
    bc::rect li [expr {$cut_x0 - $li_over_one}] $cut_y0 [expr {$cut_x1 + $li_over_one}] $cut_y1
}
set ntap_cut_x0 [expr {[tmc::rule nwell_over_ntap] + $tap_over_one}]
bc::rect mcon $ntap_cut_x0 [expr {$ntap_y0 + $diff_over_one}] [bc::mx $ntap_cut_x0] \
    [expr {$ntap_y1 - $diff_over_one}]
bc::rect m1 0 $ntap_y0 $width $ntap_y1
bc::rect li $vss_x0 $p_li_y0 [expr {$vss_x0 + $licon}] [expr {$ntap_y1 - $diff_over_one}]

# Take VSS down past the word line to its rail
set rail_mcon_y0 [expr {$bottom + $m1_over}]
bc::rect li $vss_x0 $rail_mcon_y0 [expr {$vss_x0 + $licon}] \
    [expr {$down_w - $diff_over_one + $li_over_one}]
bc::rect mcon $vss_x0 $rail_mcon_y0 [expr {$vss_x0 + $licon}] [expr {$rail_mcon_y0 + $licon}]
bc::rect m1 0 $bottom $width $rail_y1

# Label the ports on metal and the storage nodes on local interconnect
bc::pin m2 BL 1 {*}[dict get $bitlines BL]
bc::pin m2 BLB 2 {*}[dict get $bitlines BLB]
bc::pin m1 WL 3 0 $wl_m1_y0 $width $wl_m1_y1
bc::pin m1 VDD 4 0 $ntap_y0 $width $ntap_y1
bc::pin m1 VSS 5 0 $bottom $width $rail_y1
bc::node li Q $q_bar_x0 $row_low $q_bar_x1 [expr {$row_low + $licon}]
bc::node li QB $qb_bar_x0 $row_high $qb_bar_x1 [expr {$row_high + $licon}]

# Paint the cell
drc off
cellname create bitcell
load bitcell -silent
bc::paint_all
set height [expr {$well_y1 - $bottom}]
puts [format "layout: bitcell is %.3f x %.3f um, %.3f um2" $width $height [expr {$width * $height}]]

# Save the cell and write the GDS
puts "layout: saving"
select clear
file mkdir $layout_dir $gds_dir
cellname filepath bitcell $layout_dir
save
gds write [file join $gds_dir bitcell.gds]
puts "layout: wrote [file join $layout_dir bitcell.mag] and [file join $gds_dir bitcell.gds]"
