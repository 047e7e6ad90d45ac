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
    set o [tmc::RowOptions $args]
    set size [tmc::RowSizes [dict get $o -type] [dict get $o -w] [dict get $o -l] [dict get $o -form]]

    tmc::Begin
    set strip [tmc::RowStrip $o $size]
    if {[dict get $o -form] eq "compact"} {
        set result [tmc::CompactWires $o $size $strip]
    } else {
        set result [tmc::FullWires $o $size $strip]
    }
    if {[dict get $o -type] eq "p"} {
        tmc::RowWell $size [dict get $strip x1]
    }

    dict set result diff [dict get $strip diffs]
    dict set result gates [dict get $strip gates]
    set pattern [dict get $o -pattern]
    set result [tmc::Emit $name [dict create tmc_pattern $pattern \
        tmc_gates [dict get $o -gates] tmc_sd [dict get $o -sd]] [tmc::At [dict get $o -at]] $result]
    dict set result pattern $pattern
    dict set result pitch [tmc::um [dict get $size pitch]]
    dict set result form [dict get $o -form]
    return $result
}

# Read and check the options of a row, adding the gate net of every finger
proc tmc::RowOptions {arguments} {
    set o [tmc::Options $arguments {
        -type n -w {} -l {} -pattern {} -gates {} -sd {} -form compact
        -gatetracks {} -sdtracks {} -straps {} -stubs full -alike {} -shields {} -trim {}
        -pads {} -segments {} -sdlevels {} -gatelevels {} -unit 0 -columns full -below {} -join {}
        -sdbottom {} -at {0 0}
    } {-w -l -pattern -gates -sd} {-gates -sd -gatetracks -sdtracks -straps -alike -shields -trim
        -pads -segments -below -join -sdbottom}]
    if {[dict get $o -form] ni {compact full}} {
        error "tmc: -form must be compact or full, got [dict get $o -form]"
    }
    if {[dict get $o -columns] ni {full short}} {
        error "tmc: -columns must be full or short, got [dict get $o -columns]"
    }
    if {[dict get $o -stubs] ni {full own}} {
        error "tmc: -stubs must be full or own, got [dict get $o -stubs]"
    }
    set full_only {-straps -shields -trim}
    set compact_only {-pads -segments -sdlevels -gatelevels -unit -columns -below -join -sdbottom}
    set other [expr {[dict get $o -form] eq "compact" ? $full_only : $compact_only}]
    foreach option $other {
        if {[dict get $o $option] ni {{} 0} && !($option eq "-columns" && [dict get $o $option] eq "full")} {
            error "tmc: $option does not apply to the [dict get $o -form] form"
        }
    }
    if {[dict get $o -form] eq "compact" && [dict get $o -stubs] ne "full"} {
        error "tmc: -stubs does not apply to the compact form"
    }
    tmc::CheckDevice [dict get $o -type] [dict get $o -w] [dict get $o -l]

    # Split the pattern into pieces of unbroken diffusion
    set pattern [dict get $o -pattern]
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
    set gate_nets [dict get $o -gates]
    foreach letter [tmc::Unique $letters] {
        if {![dict exists $gate_nets $letter]} {
            error "tmc: -gates has no net for letter $letter of pattern $pattern"
        }
    }
    set sd_nets [dict get $o -sd]
    set diffusions [expr {[llength $letters] + [llength $pieces]}]
    if {[llength $sd_nets] != $diffusions} {
        error "tmc: pattern $pattern has $diffusions diffusions, -sd lists [llength $sd_nets]"
    }

    # Refuse a net in the wiring options that the row does not have
    set gate_list [lmap letter $letters {dict get $gate_nets $letter}]
    if {![string is digit -strict [dict get $o -unit]] || [dict get $o -unit] > [tmc::limit max_gates]} {
        error "tmc: -unit must be a whole number of gates, got {[dict get $o -unit]}"
    }
    foreach option {-sdlevels -gatelevels} {
        if {[llength [dict get $o $option]] % 2} {
            error "tmc: $option needs pairs of a net and a level"
        }
        dict for {net level} [dict get $o $option] {
            if {![string is digit -strict $level] || $level > 20} {
                error "tmc: $option gives $net the level {$level}, not a whole number up to 20"
            }
        }
    }
    foreach net [dict get $o -below] {
        if {$net ni $gate_list} {
            error "tmc: -below names $net, which is on no gate"
        }
    }
    foreach net [dict get $o -sdbottom] {
        if {$net ni $sd_nets} {
            error "tmc: -sdbottom names $net, which is on no diffusion"
        }
        if {$net in [dict get $o -join]} {
            error "tmc: -sdbottom names $net, which -join also names"
        }
    }
    foreach net [dict get $o -join] {
        if {$net ni $gate_list || $net ni $sd_nets} {
            error "tmc: -join names $net, which is not on both a gate and a diffusion"
        }
        if {$net in [dict get $o -pads] || $net in [dict get $o -segments]} {
            error "tmc: -join names $net, which -pads or -segments also names"
        }
    }
    foreach option {-alike -shields -straps -trim -pads -segments -sdlevels -gatelevels} {
        set nets [concat {*}[dict get $o $option]]
        if {$option in {-sdlevels -gatelevels}} {
            set nets [dict keys [dict get $o $option]]
        }
        foreach net $nets {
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
            if {$net ni $tracks && !($what eq "diffusion" && $net in [dict get $o -join])} {
                error "tmc: $what net $net has no track in {$tracks}"
            }
        }
        foreach net $tracks {
            if {$net ni $used} {
                error "tmc: track $net has no $what on that net"
            }
        }
    }
    dict set o -gatetracks $gate_tracks
    dict set o -sdtracks $sd_tracks
    dict set o pieces $pieces
    dict set o gate_list $gate_list
    return $o
}

# Sizes of a row in internal units, from the rules and the device
proc tmc::RowSizes {type w l form} {
    set W [tmc::du $w]
    set L [tmc::du $l]
    set licon [tmc::r licon_size]
    set half_licon [expr {$licon / 2}]

    # Take the horizontal sizes from the rules
    set pad [tmc::max $L [expr {$licon + 2 * [tmc::r poly_over_licon]}]]
    if {($pad - $L) % 2} {
        incr pad
    }
    set inner_sd [tmc::max [expr {$licon + 2 * [tmc::r licon_gate_space]}] \
        [expr {$pad + [tmc::r poly_space] - $L}]]
    set end_sd [tmc::max [tmc::r diff_past_gate] \
        [expr {[tmc::r diff_over_licon] + $licon + [tmc::r licon_gate_space]}]]
    set column [tmc::max [expr {[tmc::r via_size] + 2 * [tmc::r m1_over_via]}] \
        [expr {[tmc::r mcon_size] + 2 * [tmc::r m1_over_mcon]}] [tmc::r m1_width]]
    set track [tmc::max [expr {[tmc::r via_size] + 2 * [tmc::r m2_over_via]}] \
        [expr {[tmc::r via2_size] + 2 * [tmc::r m2_over_via2]}] [tmc::r m2_width]]

    # Take the vertical sizes from the rules
    set contact_inset [tmc::r diff_over_licon_one]
    set li_past [expr {[tmc::r li_over_licon_one] - $contact_inset}]
    set column_top [expr {$W - $contact_inset + [tmc::r m1_over_mcon_one]}]
    set pad_space [expr {$type eq "p" ? [tmc::r polycont_pdiff_space] : [tmc::r polycont_diff_space]}]
    set spaces [list $pad_space \
        [expr {[tmc::r poly_diff_space] + [tmc::r poly_over_licon_one]}] \
        [expr {$li_past + [tmc::r li_space] + [tmc::r li_over_licon_one]}] \
        [expr {$column_top - $W + [tmc::r m1_space] + [tmc::r m1_over_mcon_one]}]]

    # A compact row's bars are as high as a lone pad must be for the metal 1
    # area rule, and the first gate bar keeps the metal 1 space from the first
    # diffusion bar
    set bar [expr {[tmc::r mcon_size] + 2 * [tmc::r m1_over_mcon_one]}]
    set bar_past [tmc::r m1_over_mcon_one]
    set space [tmc::r m1_space]
    if {$form eq "compact"} {
        lappend spaces [expr {$li_past + 2 * $bar_past + $space}]
    }
    set contact_y [expr {$W + [tmc::max {*}$spaces]}]
    set li_pad [tmc::max [expr {$licon + 2 * [tmc::r li_over_licon_one]}] \
        [expr {int(ceil([tmc::rule li_area] / [tmc::rule li_width] / [tmc::rule grid] - 1e-9))}]]

    dict create W $W L $L licon $licon half_licon $half_licon pad $pad inner_sd $inner_sd \
        end_sd $end_sd pitch [expr {$L + $inner_sd}] column $column half_column [expr {$column / 2}] \
        track $track track_pitch [expr {$track + [tmc::r m2_space]}] \
        via_extra [expr {[tmc::r m1_over_via_one] - [tmc::r m1_over_via]}] \
        via_end [expr {[tmc::r m2_over_via_one] - [tmc::r m2_over_via]}] \
        contact_inset $contact_inset li_past $li_past column_top $column_top contact_y $contact_y \
        li_pad $li_pad li_pad_y0 [expr {$contact_y + $half_licon - $li_pad / 2}] \
        bar $bar bar_past $bar_past space $space level_pitch [expr {$bar + $space}] \
        type $type contact_type [expr {$type eq "p" ? "pdc" : "ndc"}]
}

# Draw the diffusion, gates and contact columns of a row, and return where the
# columns and gates are
proc tmc::RowStrip {o size} {
    dict with size {}
    set sd_nets [dict get $o -sd]
    set gate_list [dict get $o gate_list]
    set diff_type [expr {$type eq "p" ? "pdiff" : "ndiff"}]
    set fet_type [expr {$type eq "p" ? "pmoslvt" : "nmoslvt"}]

    set x 0
    set x1 0
    set columns {}
    set stubs {}
    set diffs {}
    set gates {}
    set gate_index 0
    set sd_index 0
    set piece_index 0
    foreach piece [dict get $o pieces] {
        set count [string length $piece]
        set x1 [expr {$x + 2 * $end_sd + $count * $L + ($count - 1) * $inner_sd}]
        tmc::Rect $diff_type $x 0 $x1 $W
        lappend diffs [list $diff_type [list $x 0 $x1 $W]]

        # Draw each gate with its end caps, up to its contact
        for {set i 0} {$i < $count} {incr i} {
            set gx [expr {$x + $end_sd + $i * $pitch}]
            set letter [string index $piece $i]
            lappend stubs [list [lindex $gate_list $gate_index] [expr {$gx + $L / 2}] $piece_index]
            lappend gates [list $letter [list $gx 0 [expr {$gx + $L}] $W]]
            incr gate_index
            tmc::Rect $fet_type $gx 0 [expr {$gx + $L}] $W
            if {[lindex $gate_list $gate_index-1] in [dict get $o -below]} {
                tmc::Rect poly $gx [expr {$W - $contact_y}] [expr {$gx + $L}] 0
                tmc::Rect poly $gx $W [expr {$gx + $L}] [expr {$W + [tmc::r poly_past_diff]}]
            } else {
                tmc::Rect poly $gx -[tmc::r poly_past_diff] [expr {$gx + $L}] 0
                tmc::Rect poly $gx $W [expr {$gx + $L}] $contact_y
            }
        }

        # Find the contact column of every diffusion of the piece
        set first [expr {$x + $end_sd - [tmc::r licon_gate_space] - $half_licon}]
        lappend columns [list [lindex $sd_nets $sd_index] $first $piece_index]
        incr sd_index
        for {set i 1} {$i < $count} {incr i} {
            set gate_right [expr {$x + $end_sd + $i * $pitch - $inner_sd}]
            lappend columns [list [lindex $sd_nets $sd_index] [expr {$gate_right + $inner_sd / 2}] $piece_index]
            incr sd_index
        }
        set last_gate [expr {$x + $end_sd + ($count - 1) * $pitch + $L}]
        lappend columns [list [lindex $sd_nets $sd_index] \
            [expr {$last_gate + [tmc::r licon_gate_space] + $half_licon}] $piece_index]
        incr sd_index
        incr piece_index
        set x [expr {$x1 + [tmc::r diff_space]}]
    }

    # Contact every diffusion over its whole width, unless the compact form
    # contacts each column only at its bar
    if {[dict get $o -columns] eq "short"} {
        set columns_drawn {}
    } else {
        set columns_drawn $columns
    }
    foreach item $columns_drawn {
        set cx0 [expr {[lindex $item 1] - $half_licon}]
        set cx1 [expr {$cx0 + $licon}]
        tmc::Rect $contact_type $cx0 $contact_inset $cx1 [expr {$W - $contact_inset}]
        tmc::Rect li $cx0 [expr {-$li_past}] $cx1 [expr {$W + $li_past}]
    }
    dict create columns $columns stubs $stubs diffs $diffs gates $gates x1 $x1
}

# Cover a p row with its own n-well
proc tmc::RowWell {size x1} {
    set W [dict get $size W]
    lassign [tmc::Bbox] bx0 by0 bx1 by1
    set margin [tmc::r nwell_over_pdiff]
    set wx0 [tmc::min $bx0 [expr {-$margin}]]
    set wy0 [tmc::min $by0 [expr {-$margin}]]
    set wx1 [tmc::max $bx1 [expr {$x1 + $margin}] [expr {$wx0 + [tmc::r nwell_width]}]]
    set wy1 [tmc::max $by1 [expr {$W + $margin}] [expr {$wy0 + [tmc::r nwell_width]}]]
    tmc::Rect nwell $wx0 $wy0 $wx1 $wy1
}

# Poly contact with its pad of local interconnect at x, and the poly pad from
# x0 to x1 under it
proc tmc::GateContact {size x x0 x1 {below 0}} {
    dict with size {}
    set cx0 [expr {$x - $half_licon}]
    foreach {layer rect} [list \
        poly [list $x0 [expr {$contact_y - [tmc::r poly_over_licon_one]}] \
            $x1 [expr {$contact_y + $licon + [tmc::r poly_over_licon_one]}]] \
        pc [list $cx0 $contact_y [expr {$cx0 + $licon}] [expr {$contact_y + $licon}]] \
        li [list $cx0 $li_pad_y0 [expr {$cx0 + $licon}] [expr {$li_pad_y0 + $li_pad}]]] {
        tmc::Rect $layer {*}[tmc::RowSide $size $rect $below]
    }
}

# A rectangle drawn above the strip, or mirrored below it about the strip's
# middle when below is 1
proc tmc::RowSide {size rect below} {
    if {!$below} {
        return $rect
    }
    set W [dict get $size W]
    lassign $rect x0 y0 x1 y1
    list $x0 [expr {$W - $y1}] $x1 [expr {$W - $y0}]
}

# Common-centroid pair of two-finger units, D AA BBBB AA D
proc tmc::pair {name args} {
    set o [tmc::Options $args {
        -type n -w {} -l {} -gates {} -drains {} -source {} -off {} -split 0 -form compact
        -gatetracks {} -sdtracks {} -straps {} -stubs full -alike {} -shields {} -trim {}
        -pads {} -segments {} -sdlevels {} -gatelevels {} -columns full -below {} -join {} -sdbottom {}
        -at {0 0}
    } {-w -l -gates -drains -source -off} {-gates -drains -source -off -gatetracks -sdtracks
        -straps -alike -shields -trim -pads -segments -below -join -sdbottom}]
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

    # Order the wires and group the matched nets, unless the caller does
    set options [dict remove $o -gates -drains -source -off -split]
    if {[dict get $o -form] eq "compact"} {
        tmc::PairCompact options $gate_a $gate_b $drain_a $drain_b $source_a $source_b \
            [tmc::Unique [list $off_a $off_b]] $split
    } else {
        tmc::PairFull options $gate_a $gate_b $drain_a $drain_b $source_a $source_b $off_a $off_b
    }
    tmc::row $name -pattern $pattern -gates $gates -sd $sd {*}$options
}

# Give each drain track one source neighbour and the other drain as the second
proc tmc::PairFull {var gate_a gate_b drain_a drain_b source_a source_b off_a off_b} {
    upvar 1 $var options
    if {[dict get $options -gatetracks] eq ""} {
        dict set options -gatetracks [list $off_a $gate_a $gate_b $off_b]
    }
    if {[dict get $options -sdtracks] eq ""} {
        dict set options -sdtracks [list $source_a $drain_a $drain_b $source_b]
    }
    if {[dict get $options -straps] eq ""} {
        dict set options -straps [list $drain_a $source_a $source_b $drain_b]
    }
}

# Put the drains on the first bars and the sources below them, leave the off
# rail as pads for the caller to tie, and give each matched pair of nets one length
proc tmc::PairCompact {var gate_a gate_b drain_a drain_b source_a source_b off split} {
    upvar 1 $var options
    if {[dict get $options -sdtracks] eq ""} {
        dict set options -sdtracks [tmc::Unique [list $drain_a $drain_b $source_a $source_b]]
    }
    if {[dict get $options -gatetracks] eq ""} {
        dict set options -gatetracks [tmc::Unique [list $gate_a $gate_b {*}$off]]
    }
    if {[dict get $options -pads] eq ""} {
        dict set options -pads $off
    }
    dict set options -unit 2
    if {[dict get $options -segments] eq "" && $split} {
        dict set options -segments [tmc::Unique [list $source_a $source_b]]
    }
    # A cross-coupled pair needs no stretching, because each of its nets
    # already has one bar over the outer units and one over the inner ones
    set crossed [expr {$gate_a eq $drain_b && $gate_b eq $drain_a}]
    if {[dict get $options -alike] eq "" && !$crossed} {
        dict set options -alike [list [list $drain_a $drain_b] [list $gate_a $gate_b]]
    }
}
