# Full-width rows: metal 2 tracks across the whole row

namespace eval tmc {}

proc tmc::FullWires {o size strip} {
    set rows [tmc::FullTrackRows $o $size]
    set reach [tmc::FullReach $o]
    tmc::FullColumns $o $size $strip $rows $reach
    tmc::FullStubs $o $size $strip $rows $reach
    set result [tmc::FullTracks $o $size $strip $rows]
    tmc::FullStraps $o $size $strip $rows result
    return $result
}

# Heights of the tracks: diffusion tracks over the strip when all of them fit,
# otherwise below it, and gate tracks above the gate contacts
proc tmc::FullTrackRows {o size} {
    dict with size {}
    set sd_tracks [dict get $o -sdtracks]
    set stack [expr {[llength $sd_tracks] * $track_pitch - [tmc::r m2_space] + 2 * $via_extra}]
    set column_bottom [expr {$contact_inset - [tmc::r m1_over_mcon_one]}]
    if {$stack <= $column_top - $column_bottom} {
        set sd_top [expr {$column_top - $via_extra}]
    } else {
        set sd_top [expr {-[tmc::r poly_past_diff]}]
    }
    set sd_rows {}
    foreach net $sd_tracks {
        set y1 [expr {$sd_top - [llength $sd_rows] * $track_pitch}]
        lappend sd_rows [list $net [expr {$y1 - $track}] $y1]
    }
    set column_bottom [tmc::min $column_bottom [expr {[lindex $sd_rows end 1] - $via_extra}]]
    set gate_rows {}
    set gate_bottom [expr {$contact_y - [tmc::r m1_over_mcon_one] + $via_extra}]
    foreach net [dict get $o -gatetracks] {
        set y0 [expr {$gate_bottom + [llength $gate_rows] * $track_pitch}]
        lappend gate_rows [list $net $y0 [expr {$y0 + $track}]]
    }
    set stub_top [expr {[lindex $gate_rows end 2] + $via_extra}]
    dict create sd $sd_rows gate $gate_rows column_bottom $column_bottom stub_top $stub_top
}

# Nets whose wires reach as far as each other's, each net alone by default
proc tmc::FullReach {o} {
    set reach {}
    foreach group [dict get $o -alike] {
        foreach net $group {
            dict set reach $net $group
        }
    }
    foreach net [concat [dict get $o gate_list] [dict get $o -sd]] {
        if {![dict exists $reach $net]} {
            dict set reach $net [list $net]
        }
    }
    return $reach
}

# Wire each diffusion column down to its tracks. A shield net's wires stop at
# its nearest track.
proc tmc::FullColumns {o size strip rows reach} {
    dict with size {}
    set own [expr {[dict get $o -stubs] eq "own"}]
    foreach item [dict get $strip columns] {
        lassign $item net xc
        set cx0 [expr {$xc - $half_licon}]
        tmc::Rect mcon $cx0 $contact_inset [expr {$cx0 + $licon}] [expr {$W - $contact_inset}]
        set bottom [dict get $rows column_bottom]
        if {$own} {
            set bottom [expr {$contact_inset - [tmc::r m1_over_mcon_one]}]
            foreach row [dict get $rows sd] {
                if {[lindex $row 0] in [dict get $reach $net]} {
                    set bottom [tmc::min $bottom [expr {[lindex $row 1] - $via_extra}]]
                    if {$net in [dict get $o -shields]} {
                        break
                    }
                }
            }
        }
        tmc::Rect m1 [expr {$xc - $half_column}] $bottom [expr {$xc + $half_column}] $column_top
        foreach row [dict get $rows sd] {
            lassign $row track_net y0 y1
            if {$track_net eq $net && $y0 >= $bottom} {
                tmc::Rect v1 [expr {$xc - $half_column}] $y0 [expr {$xc + $half_column}] $y1
            }
        }
    }
}

# Give every gate its own contact and wire it up to its gate tracks
proc tmc::FullStubs {o size strip rows reach} {
    dict with size {}
    set own [expr {[dict get $o -stubs] eq "own"}]
    foreach item [dict get $strip stubs] {
        lassign $item net xg
        tmc::GateContact $size $xg [expr {$xg - $pad / 2}] [expr {$xg - $pad / 2 + $pad}]
        set cx0 [expr {$xg - $half_licon}]
        tmc::Rect mcon $cx0 $contact_y [expr {$cx0 + $licon}] [expr {$contact_y + $licon}]
        set top [dict get $rows stub_top]
        if {$own} {
            set top 0
            foreach row [dict get $rows gate] {
                if {[lindex $row 0] in [dict get $reach $net]} {
                    set top [tmc::max $top [expr {[lindex $row 2] + $via_extra}]]
                    if {$net in [dict get $o -shields]} {
                        break
                    }
                }
            }
        }
        tmc::Rect m1 [expr {$xg - $half_column}] [expr {$contact_y - [tmc::r m1_over_mcon_one]}] \
            [expr {$xg + $half_column}] $top
        foreach row [dict get $rows gate] {
            lassign $row track_net y0 y1
            if {$track_net eq $net && $y1 <= $top} {
                tmc::Rect v1 [expr {$xg - $half_column}] $y0 [expr {$xg + $half_column}] $y1
            }
        }
    }
}

# Run every track over the full row, or a trimmed net's track from its first
# to its last contact on that side, and label each net once
proc tmc::FullTracks {o size strip rows} {
    dict with size {}
    set columns [dict get $strip columns]
    set stubs [dict get $strip stubs]
    set centres [concat [lmap item $columns {lindex $item 1}] [lmap item $stubs {lindex $item 1}]]
    set terms {}
    set result {}
    foreach side {sd_tracks gate_tracks} track_rows [list [dict get $rows sd] [dict get $rows gate]] \
            items [list $columns $stubs] {
        foreach row $track_rows {
            lassign $row net y0 y1
            set own_centres $centres
            if {$net in [dict get $o -trim]} {
                set own_centres [lmap item [lsearch -all -inline -index 0 $items $net] {lindex $item 1}]
            }
            set tx0 [expr {[tmc::min {*}$own_centres] - $half_column - $via_end}]
            set tx1 [expr {[tmc::max {*}$own_centres] + $half_column + $via_end}]
            tmc::Rect m2 $tx0 $y0 $tx1 $y1
            if {![dict exists $terms $net]} {
                tmc::Label m2 $net $tx0 $y0 [expr {$tx0 + $via_end}] $y1
            }
            dict lappend terms $net [list met2 [list $tx0 $y0 $tx1 $y1]]
            dict lappend result $side [list $net [list $tx0 $y0 $tx1 $y1]]
        }
    }
    dict set result terms $terms
    return $result
}

# Join a net that has tracks on both sides with a metal 3 strap, the straps
# spread evenly about the middle of the row
proc tmc::FullStraps {o size strip rows var} {
    upvar 1 $var result
    set sd_rows [dict get $rows sd]
    set gate_rows [dict get $rows gate]
    set shields [dict get $o -shields]
    set shared {}
    foreach net [concat [dict get $o -straps] [dict get $o -sdtracks]] {
        if {$net in [dict get $o -gatetracks] && $net in [dict get $o -sdtracks] && $net ni $shared} {
            lappend shared $net
        }
    }
    foreach net $shields {
        set count [llength [lsearch -all -index 0 [concat $sd_rows $gate_rows] $net]]
        if {$count > 1 && $net ni $shared} {
            error "tmc: shield net $net has several tracks but no strap to join them"
        }
    }
    set centres [concat [lmap item [dict get $strip columns] {lindex $item 1}] \
        [lmap item [dict get $strip stubs] {lindex $item 1}]]
    set via2 [expr {[tmc::r via2_size] + 2 * [tmc::r m2_over_via2]}]
    set m3_past [expr {[tmc::r m3_over_via2] - [tmc::r m2_over_via2]}]
    set strap [expr {$via2 + 2 * $m3_past}]
    set strap_pitch [expr {$strap + [tmc::r m3_space]}]
    set middle [expr {([tmc::min {*}$centres] + [tmc::max {*}$centres]) / 2}]
    set first [expr {$middle - ([llength $shared] - 1) * $strap_pitch / 2}]
    foreach net $shared {
        set xs [expr {$first + [lsearch $shared $net] * $strap_pitch - $via2 / 2}]
        set low [lsearch -inline -index 0 $sd_rows $net]
        set high [lsearch -inline -index 0 $gate_rows $net]
        set joined [list $low $high]

        # Join every track of a shield net, since its own wires stop at the first
        if {$net in $shields} {
            set joined [concat [lsearch -all -inline -index 0 $sd_rows $net] \
                [lsearch -all -inline -index 0 $gate_rows $net]]
            set low [lindex [lsearch -all -inline -index 0 $sd_rows $net] end]
            set high [lindex [lsearch -all -inline -index 0 $gate_rows $net] end]
        }
        foreach row $joined {
            tmc::Rect v2 $xs [lindex $row 1] [expr {$xs + $via2}] [lindex $row 2]
        }
        set rect [list [expr {$xs - $m3_past}] [expr {[lindex $low 1] - $m3_past}] \
            [expr {$xs + $via2 + $m3_past}] [expr {[lindex $high 2] + $m3_past}]]
        tmc::Rect m3 {*}$rect
        set terms [dict get $result terms]
        dict lappend terms $net [list met3 $rect]
        dict set result terms $terms
    }
}
