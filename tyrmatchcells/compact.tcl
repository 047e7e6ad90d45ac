# Compact rows: metal 1 bars from the first to the last contact of each net

namespace eval tmc {}

proc tmc::CompactWires {o size strip} {
    set join [dict get $o -join]
    set below [dict get $o -below]
    set sd_columns {}
    set joined {}
    foreach column [dict get $strip columns] {
        if {[lindex $column 0] in $join} {
            dict lappend joined [lindex $column 0] [lindex $column 1]
        } else {
            lappend sd_columns $column
        }
    }
    set space [dict get $size space]
    set bottom [dict get $o -sdbottom]
    set all_items [lmap item [tmc::CompactItems $o $size $sd_columns] {
        dict set item bottom [expr {[dict get $item net] in $bottom}]
    }]
    set sd_items {}
    foreach side {0 1} {
        set items [lmap item $all_items {
            if {[dict get $item bottom] != $side} continue
            set item
        }]
        lappend sd_items {*}[tmc::CompactLevels $items [dict get $o -sdtracks] [dict get $o -sdlevels] $space]
    }
    tmc::CompactSdClash $size $sd_items
    if {$below ne ""} {
        foreach item $sd_items {
            if {[tmc::CompactSdTop $size $item] - [dict get $size bar] < 0} {
                error "tmc: -below needs every diffusion bar over the strip, and [dict get $item net] falls below it"
            }
        }
    }

    # Gate items above the strip, and below it for the nets in -below. A
    # joined net's diffusion columns join its gate bar.
    set groups [tmc::CompactGroups $size [dict get $strip stubs] [dict get $o -unit] $below]
    tmc::CompactJoinSpace $size $groups $joined $below
    set all_items [tmc::CompactItems $o $size $groups]
    set gate_items {}
    foreach side {0 1} {
        set items [lmap item $all_items {
            if {([dict get $item net] in $below) != $side} continue
            set item
        }]
        set items [lmap item $items {
            set net [dict get $item net]
            dict set item below $side
            dict set item columns {}
            if {[dict exists $joined $net]} {
                set columns [dict get $joined $net]
                dict set item columns $columns
                set reach [expr {[dict get $size half_licon] + [dict get $size bar_past]}]
                dict set item x0 [tmc::min [dict get $item x0] [expr {[tmc::min {*}$columns] - $reach}]]
                dict set item x1 [tmc::max [dict get $item x1] [expr {[tmc::max {*}$columns] + $reach}]]
            }
            set item
        }]
        lappend gate_items {*}[tmc::CompactLevels $items [dict get $o -gatetracks] [dict get $o -gatelevels] $space]
    }

    set result [dict create terms {} sd_bars {} gate_bars {} contacts {}]
    set bars {}
    set short [expr {[dict get $o -columns] eq "short"}]
    foreach item $sd_items {
        lappend bars [dict get $item net] [tmc::CompactSdBar $size $item result $short]
    }
    foreach item $gate_items {
        lappend bars [dict get $item net] [tmc::CompactGateBar $size $item result $short]
    }

    # Label every bar, since the bars of one net need not meet in the row.
    # The first label of each net is its port.
    set labelled {}
    foreach {net rect} $bars {
        tmc::Label m1 $net {*}$rect [expr {$net ni $labelled}]
        lappend labelled $net
    }
    return $result
}

# Refuse a joined column that passes a gate contact of another net on its
# side of the strip closer than the local interconnect space
proc tmc::CompactJoinSpace {size groups joined below} {
    set least [expr {[dict get $size licon] + [tmc::r li_space]}]
    dict for {net columns} $joined {
        set side [expr {$net in $below}]
        foreach group $groups {
            lassign $group other centre
            if {$other eq $net || ($other in $below) != $side} {
                continue
            }
            foreach x $columns {
                if {abs($x - $centre) < $least} {
                    error "tmc: -join takes the diffusion of $net at x = [tmc::um $x] um past the gate\
                        contact of $other at x = [tmc::um $centre] um, closer than the local interconnect space"
                }
            }
        }
    }
}

# Join runs of neighbouring gates on one net in poly, with one contact in the
# middle of each run. A run may cross a diffusion break. With a unit of N
# gates, a run is cut into units of N from its first gate, so that each unit
# keeps a contact of its own.
proc tmc::CompactGroups {size stubs unit {below {}}} {
    dict with size {}
    set runs {}
    set run {}
    foreach item $stubs {
        if {$run ne "" && [lindex $item 0] eq [lindex $run 0 0]
                && ($unit == 0 || [llength $run] < $unit)} {
            lappend run $item
            continue
        }
        if {$run ne ""} {
            lappend runs $run
        }
        set run [list $item]
    }
    lappend runs $run
    set groups {}
    foreach run $runs {
        set first [lindex $run 0 1]
        set last [lindex $run end 1]
        set centre [expr {($first + $last) / 2}]
        tmc::GateContact $size $centre [expr {$first - $pad / 2}] [expr {$last - $pad / 2 + $pad}] \
            [expr {[lindex $run 0 0] in $below}]
        lappend groups [list [lindex $run 0 0] $centre [lindex $run 0 2]]
    }
    return $groups
}

# Gather the contacts of each net into items, each to be joined by one bar: a
# pad net gives an item per contact, a segmented net an item per piece
proc tmc::CompactItems {o size contacts} {
    dict with size {}
    set order {}
    set found {}
    foreach contact $contacts {
        lassign $contact net x piece
        if {$net in [dict get $o -pads]} {
            set key [list $net $x]
        } elseif {$net in [dict get $o -segments]} {
            set key [list $net piece$piece]
        } else {
            set key [list $net]
        }
        if {$key ni $order} {
            lappend order $key
        }
        dict lappend found $key $x
    }
    set reach [expr {$half_licon + $bar_past}]
    set items {}
    foreach key $order {
        set xs [dict get $found $key]
        lappend items [dict create net [lindex $key 0] xs $xs \
            x0 [expr {[tmc::min {*}$xs] - $reach}] x1 [expr {[tmc::max {*}$xs] + $reach}] \
            alike [expr {[llength $key] == 1}]]
    }

    # Give the whole-net items of each matched group one extent
    foreach group [dict get $o -alike] {
        set x0 {}
        set x1 {}
        foreach item $items {
            if {[dict get $item alike] && [dict get $item net] in $group} {
                lappend x0 [dict get $item x0]
                lappend x1 [dict get $item x1]
            }
        }
        if {$x0 eq ""} {
            continue
        }
        set items [lmap item $items {
            if {[dict get $item alike] && [dict get $item net] in $group} {
                dict set item x0 [tmc::min {*}$x0]
                dict set item x1 [tmc::max {*}$x1]
            }
            set item
        }]
    }
    return $items
}

# Put each item on the first level, counted from the strip, where it keeps the
# metal 1 space from every item there, taking the nets in the given order. A
# net in lowest starts no nearer than the level given there.
proc tmc::CompactLevels {items order lowest space} {
    set placed {}
    foreach net $order {
        foreach item $items {
            if {[dict get $item net] ne $net} {
                continue
            }
            set level [expr {[dict exists $lowest $net] ? [dict get $lowest $net] : 0}]
            while 1 {
                set clear 1
                foreach other $placed {
                    if {[dict get $other level] == $level
                            && [dict get $item x0] < [dict get $other x1] + $space
                            && [dict get $other x0] < [dict get $item x1] + $space} {
                        set clear 0
                        break
                    }
                }
                if {$clear} {
                    break
                }
                incr level
            }
            dict set item level $level
            lappend placed $item
        }
    }
    return $placed
}

# Top of a diffusion bar, its level counted down from the top of the strip
proc tmc::CompactSdTop {size item} {
    dict with size {}
    expr {$W + $li_past + $bar_past - [dict get $item level] * $level_pitch}
}

# The rectangle of a diffusion bar, mirrored about the middle of the strip
# for a net in -sdbottom
proc tmc::CompactSdRect {size item} {
    set top [tmc::CompactSdTop $size $item]
    set rect [list [dict get $item x0] [expr {$top - [dict get $size bar]}] [dict get $item x1] $top]
    tmc::RowSide $size $rect [dict get $item bottom]
}

# Refuse a bar counted from the top that comes within the metal 1 space of a
# bar counted from the bottom
proc tmc::CompactSdClash {size items} {
    set space [dict get $size space]
    foreach a $items {
        if {[dict get $a bottom]} {
            continue
        }
        lassign [tmc::CompactSdRect $size $a] ax0 ay0 ax1 ay1
        foreach b $items {
            if {![dict get $b bottom]} {
                continue
            }
            lassign [tmc::CompactSdRect $size $b] bx0 by0 bx1 by1
            if {$ax0 < $bx1 + $space && $bx0 < $ax1 + $space && $ay0 < $by1 + $space && $by0 < $ay1 + $space} {
                error "tmc: the diffusion bar of [dict get $a net], counted from the top, comes within the\
                    metal 1 space of the bar of [dict get $b net], counted from the bottom"
            }
        }
    }
}

# Diffusion bars run down from the top of the strip, or up from its bottom for
# a net in -sdbottom. A column reaches a bar beyond its own contact with local
# interconnect, or with -columns short is contacted only at its bar.
proc tmc::CompactSdBar {size item var short} {
    upvar 1 $var result
    dict with size {}
    set top [tmc::CompactSdTop $size $item]
    set cut_y1 [expr {$top - $bar_past}]
    set cut_y0 [expr {$cut_y1 - $licon}]
    lassign [tmc::RowSide $size [list 0 $cut_y0 1 $cut_y1] [dict get $item bottom]] - cut_y0 - cut_y1
    foreach x [dict get $item xs] {
        set cx0 [expr {$x - $half_licon}]
        tmc::Rect mcon $cx0 $cut_y0 [expr {$cx0 + $licon}] $cut_y1
        if {$short} {
            dict lappend result contacts [list [dict get $item net] \
                [tmc::ShortColumn $size $cx0 $cut_y0 $cut_y1]]
            continue
        }
        if {$cut_y0 < -$li_past} {
            tmc::Rect li $cx0 $cut_y0 [expr {$cx0 + $licon}] [expr {-$li_past}]
        }
        if {$cut_y1 > $W + $li_past} {
            tmc::Rect li $cx0 [expr {$W + $li_past}] [expr {$cx0 + $licon}] $cut_y1
        }
        dict lappend result contacts [list [dict get $item net] \
            [list $cx0 [tmc::min $cut_y0 -$li_past] [expr {$cx0 + $licon}] [tmc::max $cut_y1 [expr {$W + $li_past}]]]]
    }
    return [tmc::CompactBar $item [tmc::CompactSdRect $size $item] sd_bars]
}

# Contact a diffusion column only where its bar's mcon lies: one licon as
# near the mcon as the diffusion allows, and local interconnect that covers
# both and meets the area rule. Returns the local interconnect.
proc tmc::ShortColumn {size cx0 cut_y0 cut_y1} {
    dict with size {}
    set low $contact_inset
    set high [expr {$W - $contact_inset - $licon}]
    set lic_y0 [tmc::min [tmc::max $cut_y0 $low] $high]
    set lic_y1 [expr {$lic_y0 + $licon}]
    tmc::Rect $contact_type $cx0 $lic_y0 [expr {$cx0 + $licon}] $lic_y1
    set enclose [expr {$li_past + $contact_inset}]
    set y0 [tmc::min $cut_y0 [expr {$lic_y0 - $enclose}]]
    set y1 [tmc::max $cut_y1 [expr {$lic_y1 + $enclose}]]
    if {$y1 - $y0 < $li_pad} {
        set grow [expr {$li_pad - ($y1 - $y0)}]
        set y0 [expr {$y0 - $grow / 2}]
        set y1 [expr {$y0 + $li_pad}]
    }
    tmc::Rect li $cx0 $y0 [expr {$cx0 + $licon}] $y1
    list $cx0 $y0 [expr {$cx0 + $licon}] $y1
}

# Gate bars run up from the gate contacts, which reach them with local
# interconnect. A bar of a net in -below is drawn the same way and mirrored
# below the strip. The diffusion columns of a joined net reach its gate bar in
# local interconnect from the edge of the strip that faces the bar.
proc tmc::CompactGateBar {size item var short} {
    upvar 1 $var result
    dict with size {}
    set side [dict get $item below]
    set net [dict get $item net]
    set cut_y0 [expr {$contact_y + [dict get $item level] * $level_pitch}]
    set cut_y1 [expr {$cut_y0 + $licon}]
    foreach x [dict get $item xs] {
        set cx0 [expr {$x - $half_licon}]
        tmc::Rect mcon {*}[tmc::RowSide $size [list $cx0 $cut_y0 [expr {$cx0 + $licon}] $cut_y1] $side]
        set li_top [tmc::max $cut_y1 [expr {$li_pad_y0 + $li_pad}]]
        set li [tmc::RowSide $size [list $cx0 $li_pad_y0 [expr {$cx0 + $licon}] $li_top] $side]
        tmc::Rect li {*}$li
        dict lappend result contacts [list $net $li]
    }
    foreach x [dict get $item columns] {
        set cx0 [expr {$x - $half_licon}]
        tmc::Rect mcon {*}[tmc::RowSide $size [list $cx0 $cut_y0 [expr {$cx0 + $licon}] $cut_y1] $side]
        if {$short} {
            set lic_y1 [expr {$W - $contact_inset}]
            set lic_y0 [expr {$lic_y1 - $licon}]
            tmc::Rect $contact_type {*}[tmc::RowSide $size [list $cx0 $lic_y0 [expr {$cx0 + $licon}] $lic_y1] $side]
            set li_y0 [expr {$lic_y0 - $li_past - $contact_inset}]
        } else {
            set li_y0 [expr {$W + $li_past - $licon}]
        }
        set li [tmc::RowSide $size [list $cx0 $li_y0 [expr {$cx0 + $licon}] $cut_y1] $side]
        tmc::Rect li {*}$li
        dict lappend result contacts [list $net $li]
    }
    set y0 [expr {$cut_y0 - $bar_past}]
    set rect [tmc::RowSide $size [list [dict get $item x0] $y0 [dict get $item x1] [expr {$y0 + $bar}]] $side]
    return [tmc::CompactBar $item $rect gate_bars]
}

# Paint a bar and list it as a terminal of its net
proc tmc::CompactBar {item rect key} {
    upvar 1 result result
    tmc::Rect m1 {*}$rect
    set net [dict get $item net]
    set terms [dict get $result terms]
    dict lappend terms $net [list met1 $rect]
    dict set result terms $terms
    dict lappend result $key [list $net $rect]
    return $rect
}
