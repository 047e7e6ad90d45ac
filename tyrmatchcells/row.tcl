# Diffusion rows and matched pairs

namespace eval tmc {}

# Unique items of a list in order of first appearance
proc tmc::Unique {items} {
    set seen {}
    foreach item $items {
        if {$item ni $seen} {
            lappend seen $item
        }
    }
    return $seen
}

# Check a device type and size against the kit's rules and the library's limits
proc tmc::CheckDevice {type w l} {
    if {$type ni {n p}} {
        error "tmc: -type must be n or p, got $type"
    }
    foreach {option value} [list -w $w -l $l] {
        if {![tmc::IsNumber $value]} {
            error "tmc: $option must be a number of micrometres, got {$value}"
        }
    }
    if {$w < [tmc::rule fet_width] - 1e-9} {
        error "tmc: W = $w um is below [tmc::rule fet_width] um ([tmc::rule_name fet_width])"
    }
    if {$l < [tmc::rule poly_width] - 1e-9} {
        error "tmc: L = $l um is below [tmc::rule poly_width] um ([tmc::rule_name poly_width])"
    }
    if {$type eq "p" && $l < [tmc::rule pfet_lvt_length] - 1e-9} {
        error "tmc: pfet_01v8_lvt needs L >= [tmc::rule pfet_lvt_length] um\
            ([tmc::rule_name pfet_lvt_length]), got $l"
    }
    if {$w > [tmc::limit max_width] + 1e-9} {
        error "tmc: W = $w um is above the library limit of [tmc::limit max_width] um per finger"
    }
    if {$l > [tmc::limit max_length] + 1e-9} {
        error "tmc: L = $l um is above the library limit of [tmc::limit max_length] um"
    }
}

proc tmc::row {name args} {
    set o [tmc::Options $args {
        -type n -w {} -l {} -pattern {} -gates {} -sd {}
        -gatetracks {} -sdtracks {} -straps {} -stubs full -alike {} -shields {} -trim {} -at {0 0}
    } {-w -l -pattern -gates -sd} {-gates -sd -gatetracks -sdtracks -straps -alike -shields -trim}]
    set own [expr {[dict get $o -stubs] eq "own"}]
    if {[dict get $o -stubs] ni {full own}} {
        error "tmc: -stubs must be full or own, got [dict get $o -stubs]"
    }

    # Nets whose wires reach as far as each other's, each net alone by default.
    # A shield net's wires stop at its nearest track.
    set shields [dict get $o -shields]
    set reach {}
    foreach group [dict get $o -alike] {
        foreach net $group {
            dict set reach $net $group
        }
    }
    set type [dict get $o -type]
    tmc::CheckDevice $type [dict get $o -w] [dict get $o -l]
    set W [tmc::du [dict get $o -w]]
    set L [tmc::du [dict get $o -l]]
    set pattern [dict get $o -pattern]
    set gate_nets [dict get $o -gates]
    set sd_nets [dict get $o -sd]

    # Split the pattern into pieces of unbroken diffusion
    set pieces [split $pattern |]
    set letters [split [string map {| {}} $pattern] {}]
    foreach piece $pieces {
        if {$piece eq ""} {
            error "tmc: pattern $pattern has an empty piece"
        }
    }
    if {[llength $letters] > [tmc::limit max_gates]} {
        error "tmc: pattern has [llength $letters] gates, above the library limit of\
            [tmc::limit max_gates]"
    }
    foreach letter [tmc::Unique $letters] {
        if {![dict exists $gate_nets $letter]} {
            error "tmc: -gates has no net for letter $letter of pattern $pattern"
        }
    }
    set diffusions [expr {[llength $letters] + [llength $pieces]}]
    if {[llength $sd_nets] != $diffusions} {
        error "tmc: pattern $pattern has $diffusions diffusions, -sd lists [llength $sd_nets]"
    }

    # Refuse a net in the wiring options that the row does not have
    set gate_list [lmap letter $letters {dict get $gate_nets $letter}]
    foreach option {-alike -shields -straps -trim} {
        foreach net [concat {*}[dict get $o $option]] {
            if {$net ni $gate_list && $net ni $sd_nets} {
                error "tmc: $option names $net, which is on no gate or diffusion"
            }
        }
    }

    # Order the tracks, nearest the strip first, and check every net has one
    set gate_tracks [dict get $o -gatetracks]
    if {$gate_tracks eq ""} {
        set gate_tracks [tmc::Unique $gate_list]
    }
    set sd_tracks [dict get $o -sdtracks]
    if {$sd_tracks eq ""} {
        set sd_tracks [tmc::Unique $sd_nets]
    }
    foreach {used tracks what} [list $gate_list $gate_tracks gate $sd_nets $sd_tracks diffusion] {
        foreach net [tmc::Unique $used] {
            if {$net ni $tracks} {
                error "tmc: $what net $net has no track in {$tracks}"
            }
        }
        foreach net $tracks {
            if {$net ni $used} {
                error "tmc: track $net has no $what on that net"
            }
        }
    }

    # Take the horizontal sizes from the rules
    set licon [tmc::r licon_size]
    set half_licon [expr {$licon / 2}]
    set pad [tmc::max $L [expr {$licon + 2 * [tmc::r poly_over_licon]}]]
    if {($pad - $L) % 2} {
        incr pad
    }
    set inner_sd [tmc::max [expr {$licon + 2 * [tmc::r licon_gate_space]}] \
        [expr {$pad + [tmc::r poly_space] - $L}]]
    set end_sd [tmc::max [tmc::r diff_past_gate] \
        [expr {[tmc::r diff_over_licon] + $licon + [tmc::r licon_gate_space]}]]
    set pitch [expr {$L + $inner_sd}]
    set column [tmc::max [expr {[tmc::r via_size] + 2 * [tmc::r m1_over_via]}] \
        [expr {[tmc::r mcon_size] + 2 * [tmc::r m1_over_mcon]}] [tmc::r m1_width]]
    set half_column [expr {$column / 2}]
    set track [tmc::max [expr {[tmc::r via_size] + 2 * [tmc::r m2_over_via]}] \
        [expr {[tmc::r via2_size] + 2 * [tmc::r m2_over_via2]}] [tmc::r m2_width]]
    set track_pitch [expr {$track + [tmc::r m2_space]}]
    set via_extra [expr {[tmc::r m1_over_via_one] - [tmc::r m1_over_via]}]
    set via_end [expr {[tmc::r m2_over_via_one] - [tmc::r m2_over_via]}]

    # Take the vertical sizes from the rules
    set contact_inset [tmc::r diff_over_licon_one]
    set li_past [expr {[tmc::r li_over_licon_one] - $contact_inset}]
    set column_top [expr {$W - $contact_inset + [tmc::r m1_over_mcon_one]}]
    set pad_space [expr {$type eq "p" ? [tmc::r polycont_pdiff_space] : [tmc::r polycont_diff_space]}]
    set contact_y [expr {$W + [tmc::max $pad_space \
        [expr {[tmc::r poly_diff_space] + [tmc::r poly_over_licon_one]}] \
        [expr {$li_past + [tmc::r li_space] + [tmc::r li_over_licon_one]}] \
        [expr {$column_top - $W + [tmc::r m1_space] + [tmc::r m1_over_mcon_one]}]]}]
    set li_pad [tmc::max [expr {$licon + 2 * [tmc::r li_over_licon_one]}] \
        [expr {int(ceil([tmc::rule li_area] / [tmc::rule li_width] / [tmc::rule grid] - 1e-9))}]]
    set li_pad_y0 [expr {$contact_y + $half_licon - $li_pad / 2}]

    # Place the S/D tracks over the strip when all of them fit, otherwise below it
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
    foreach net $gate_tracks {
        set y0 [expr {$gate_bottom + [llength $gate_rows] * $track_pitch}]
        lappend gate_rows [list $net $y0 [expr {$y0 + $track}]]
    }
    set stub_top [expr {[lindex $gate_rows end 2] + $via_extra}]

    # Lay out the pieces along x
    set diff_type [expr {$type eq "p" ? "pdiff" : "ndiff"}]
    set fet_type [expr {$type eq "p" ? "pmoslvt" : "nmoslvt"}]
    set contact_type [expr {$type eq "p" ? "pdc" : "ndc"}]
    tmc::Begin
    set x 0
    set columns {}
    set stubs {}
    set diffs {}
    set gates {}
    set gate_index 0
    set sd_index 0
    foreach piece $pieces {
        set count [string length $piece]
        set x1 [expr {$x + 2 * $end_sd + $count * $L + ($count - 1) * $inner_sd}]
        tmc::Rect $diff_type $x 0 $x1 $W
        lappend diffs [list $diff_type [list $x 0 $x1 $W]]
        for {set i 0} {$i < $count} {incr i} {
            set gx [expr {$x + $end_sd + $i * $pitch}]
            set letter [string index $piece $i]
            lappend stubs [list [lindex $gate_list $gate_index] [expr {$gx + $L / 2}]]
            lappend gates [list $letter [list $gx 0 [expr {$gx + $L}] $W]]
            incr gate_index

            # Draw the gate, its end caps and its contact pad
            set pad_x0 [expr {$gx - ($pad - $L) / 2}]
            tmc::Rect $fet_type $gx 0 [expr {$gx + $L}] $W
            tmc::Rect poly $gx -[tmc::r poly_past_diff] [expr {$gx + $L}] 0
            tmc::Rect poly $gx $W [expr {$gx + $L}] $contact_y
            tmc::Rect poly $pad_x0 [expr {$contact_y - [tmc::r poly_over_licon_one]}] \
                [expr {$pad_x0 + $pad}] [expr {$contact_y + $licon + [tmc::r poly_over_licon_one]}]
        }

        # Find the contact column of every diffusion of the piece
        set first [expr {$x + $end_sd - [tmc::r licon_gate_space] - $half_licon}]
        lappend columns [list [lindex $sd_nets $sd_index] $first]
        incr sd_index
        for {set i 1} {$i < $count} {incr i} {
            set gate_right [expr {$x + $end_sd + $i * $pitch - $inner_sd}]
            lappend columns [list [lindex $sd_nets $sd_index] [expr {$gate_right + $inner_sd / 2}]]
            incr sd_index
        }
        set last_gate [expr {$x + $end_sd + ($count - 1) * $pitch + $L}]
        lappend columns [list [lindex $sd_nets $sd_index] \
            [expr {$last_gate + [tmc::r licon_gate_space] + $half_licon}]]
        incr sd_index
        set x [expr {$x1 + [tmc::r diff_space]}]
    }

    # Wire each diffusion column down to its S/D tracks
    # A net outside every -alike group reaches only its own tracks
    foreach net [concat $gate_list $sd_nets] {
        if {![dict exists $reach $net]} {
            dict set reach $net [list $net]
        }
    }
    foreach item $columns {
        lassign $item net xc
        set cx0 [expr {$xc - $half_licon}]
        set cx1 [expr {$xc + $half_licon}]
        tmc::Rect $contact_type $cx0 $contact_inset $cx1 [expr {$W - $contact_inset}]
        tmc::Rect li $cx0 [expr {-$li_past}] $cx1 [expr {$W + $li_past}]
        tmc::Rect mcon $cx0 $contact_inset $cx1 [expr {$W - $contact_inset}]
        set bottom $column_bottom
        if {$own} {
            set bottom [expr {$contact_inset - [tmc::r m1_over_mcon_one]}]
            set group [dict get $reach $net]
            foreach row $sd_rows {
                if {[lindex $row 0] in $group} {
                    set bottom [tmc::min $bottom [expr {[lindex $row 1] - $via_extra}]]
                    if {$net in $shields} {
                        break
                    }
                }
            }
        }
        tmc::Rect m1 [expr {$xc - $half_column}] $bottom [expr {$xc + $half_column}] $column_top
        foreach row $sd_rows {
            lassign $row track_net y0 y1
            if {$track_net eq $net && $y0 >= $bottom} {
                tmc::Rect v1 [expr {$xc - $half_column}] $y0 [expr {$xc + $half_column}] $y1
            }
        }
    }

    # Wire each gate contact up to its gate tracks
    foreach item $stubs {
        lassign $item net xg
        set cx0 [expr {$xg - $half_licon}]
        set cx1 [expr {$xg + $half_licon}]
        tmc::Rect pc $cx0 $contact_y $cx1 [expr {$contact_y + $licon}]
        tmc::Rect li $cx0 $li_pad_y0 $cx1 [expr {$li_pad_y0 + $li_pad}]
        tmc::Rect mcon $cx0 $contact_y $cx1 [expr {$contact_y + $licon}]
        set top $stub_top
        if {$own} {
            set group [dict get $reach $net]
            set top 0
            foreach row $gate_rows {
                if {[lindex $row 0] in $group} {
                    set top [tmc::max $top [expr {[lindex $row 2] + $via_extra}]]
                    if {$net in $shields} {
                        break
                    }
                }
            }
        }
        tmc::Rect m1 [expr {$xg - $half_column}] [expr {$contact_y - [tmc::r m1_over_mcon_one]}] \
            [expr {$xg + $half_column}] $top
        foreach row $gate_rows {
            lassign $row track_net y0 y1
            if {$track_net eq $net && $y1 <= $top} {
                tmc::Rect v1 [expr {$xg - $half_column}] $y0 [expr {$xg + $half_column}] $y1
            }
        }
    }

    # Run every track over the full row, or a trimmed net's track from its
    # first to its last contact on that side, and label each net once
    set centres [concat [lmap item $columns {lindex $item 1}] [lmap item $stubs {lindex $item 1}]]
    set terms {}
    set track_lists {}
    foreach side {sd_tracks gate_tracks} rows [list $sd_rows $gate_rows] items [list $columns $stubs] {
        foreach row $rows {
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
            dict lappend track_lists $side [list $net [list $tx0 $y0 $tx1 $y1]]
        }
    }

    # Join a net that has tracks on both sides with a metal 3 strap, the straps
    # spread evenly about the middle of the row
    set shared {}
    foreach net [concat [dict get $o -straps] $sd_tracks] {
        if {$net in $gate_tracks && $net in $sd_tracks && $net ni $shared} {
            lappend shared $net
        }
    }
    foreach net $shields {
        set count [llength [lsearch -all -index 0 [concat $sd_rows $gate_rows] $net]]
        if {$count > 1 && $net ni $shared} {
            error "tmc: shield net $net has several tracks but no strap to join them"
        }
    }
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
        dict lappend terms $net [list met3 $rect]
    }

    # Cover a p row with its own n-well
    if {$type eq "p"} {
        lassign [tmc::Bbox] bx0 by0 bx1 by1
        set margin [tmc::r nwell_over_pdiff]
        set wx0 [tmc::min $bx0 [expr {-$margin}]]
        set wy0 [tmc::min $by0 [expr {-$margin}]]
        set wx1 [tmc::max $bx1 [expr {$x1 + $margin}] [expr {$wx0 + [tmc::r nwell_width]}]]
        set wy1 [tmc::max $by1 [expr {$W + $margin}] [expr {$wy0 + [tmc::r nwell_width]}]]
        tmc::Rect nwell $wx0 $wy0 $wx1 $wy1
    }

    set result [dict merge [dict create terms $terms diff $diffs gates $gates] $track_lists]
    set result [tmc::Emit $name [dict create tmc_pattern $pattern \
        tmc_gates $gate_nets tmc_sd $sd_nets] [tmc::At [dict get $o -at]] $result]
    dict set result pattern $pattern
    dict set result pitch [tmc::um $pitch]
    return $result
}

# Common-centroid pair of two-finger units, D AA BBBB AA D
proc tmc::pair {name args} {
    set o [tmc::Options $args {
        -type n -w {} -l {} -gates {} -drains {} -source {} -off {} -split 0
        -gatetracks {} -sdtracks {} -straps {} -stubs full -alike {} -shields {} -trim {} -at {0 0}
    } {-w -l -gates -drains -source -off} {-gates -drains -source -off -gatetracks -sdtracks
        -straps -alike -shields -trim}]
    lassign [dict get $o -gates] gate_a gate_b
    lassign [dict get $o -drains] drain_a drain_b
    set source [dict get $o -source]
    set off [dict get $o -off]
    if {[llength [dict get $o -gates]] != 2 || [llength [dict get $o -drains]] != 2} {
        error "tmc: -gates and -drains each need two nets"
    }
    if {[llength $source] ni {1 2}} {
        error "tmc: -source needs one net, or two with -split"
    }
    if {[llength $off] ni {1 2}} {
        error "tmc: -off needs one net, or two with -split"
    }
    lassign [concat $source $source] source_a source_b
    lassign [concat $off $off] off_a off_b
    if {$gate_a eq $gate_b || $drain_a eq $drain_b} {
        error "tmc: the two gates and the two drains must be on different nets"
    }
    foreach net [list $drain_a $drain_b] {
        if {$net in $source || $net in $off} {
            error "tmc: drain $net is also a source or the off rail"
        }
    }
    foreach net $off {
        if {$net in [list $gate_a $gate_b]} {
            error "tmc: gate on the off rail $net"
        }
    }

    # Dummies of the B pieces take letter E when they have their own off net
    set split [dict get $o -split]
    if {$split ni {0 1 2}} {
        error "tmc: -split must be 0, 1 or 2, got $split"
    }
    set gates [list A $gate_a B $gate_b D $off_a]
    set dummy_b D
    if {$off_a ne $off_b} {
        if {!$split} {
            error "tmc: two off nets need -split 1 or 2"
        }
        set dummy_b E
        lappend gates E $off_b
    }
    set piece_a [list $source_a $source_a $drain_a $source_a $source_a]
    set piece_b [list $source_b $source_b $drain_b $source_b $source_b]
    if {$split == 1} {
        set pattern DAAD|${dummy_b}BBBB${dummy_b}|DAAD
        set middle [list $source_b $source_b $drain_b $source_b $drain_b $source_b $source_b]
        set sd [concat $piece_a $middle $piece_a]
    } elseif {$split == 2} {
        set pattern DAAD|${dummy_b}BB${dummy_b}|${dummy_b}BB${dummy_b}|DAAD
        set sd [concat $piece_a $piece_b $piece_b $piece_a]
    } else {
        if {$source_a ne $source_b} {
            error "tmc: two source nets need -split 1 or 2"
        }
        set pattern DAABBBBAAD
        set sd [list $source_a $source_a $drain_a $source_a $drain_b $source_a \
            $drain_b $source_a $drain_a $source_a $source_a]
    }

    # Give each drain track one source neighbour and the other drain as the second,
    # unless the caller orders the tracks and the straps
    set gate_tracks [dict get $o -gatetracks]
    if {$gate_tracks eq ""} {
        set gate_tracks [list $off_a $gate_a $gate_b $off_b]
    }
    set sd_tracks [dict get $o -sdtracks]
    if {$sd_tracks eq ""} {
        set sd_tracks [list $source_a $drain_a $drain_b $source_b]
    }
    set straps [dict get $o -straps]
    if {$straps eq ""} {
        set straps [list $drain_a $source_a $source_b $drain_b]
    }
    tmc::row $name -type [dict get $o -type] -w [dict get $o -w] -l [dict get $o -l] \
        -pattern $pattern -gates $gates -sd $sd \
        -gatetracks $gate_tracks -sdtracks $sd_tracks -straps $straps \
        -stubs [dict get $o -stubs] -alike [dict get $o -alike] -shields [dict get $o -shields] \
        -trim [dict get $o -trim] \
        -at [dict get $o -at]
}
