# Unit arrays

namespace eval tmc {}

# Check a map and its letter nets, and return the letters in order of first use
proc tmc::ArrayMap {map gates drains} {
    set rows [llength $map]
    if {$rows == 0} {
        error "tmc: -map has no rows"
    }
    if {$rows > [tmc::limit max_rows]} {
        error "tmc: -map has $rows rows, above the library limit of [tmc::limit max_rows]"
    }
    set columns [string length [lindex $map 0]]
    foreach line $map {
        if {[string length $line] != $columns} {
            error "tmc: map rows have unequal lengths: {$map}"
        }
    }
    if {$columns == 0} {
        error "tmc: map rows have no units"
    }
    set gate_count [expr {2 * $columns + 2}]
    if {$gate_count > [tmc::limit max_gates]} {
        error "tmc: map rows of $columns units have $gate_count gates, above the library limit of\
            [tmc::limit max_gates]"
    }

    # Check every letter, which must have a gate and a drain net
    set letters [tmc::Unique [split [join $map ""] {}]]
    foreach letter $letters {
        if {![regexp {^[A-CE-Z]$} $letter]} {
            error "tmc: map letter {$letter} is not a capital letter other than D, which marks dummies"
        }
    }
    foreach {option nets} [list -gates $gates -drains $drains] {
        if {[llength $nets] % 2} {
            error "tmc: $option needs letter and net pairs, got {$nets}"
        }
        foreach letter $letters {
            if {![dict exists $nets $letter]} {
                error "tmc: $option has no net for letter $letter of the map"
            }
        }
        foreach letter [dict keys $nets] {
            if {$letter ni $letters} {
                error "tmc: $option names letter $letter, which is not in the map"
            }
        }
    }
    return $letters
}

# Check the nets of the letters against the source and the off rail
proc tmc::ArrayNets {letters gates drains source off} {
    if {[llength $source] != 1 || [llength $off] != 1} {
        error "tmc: -source and -off each take one net"
    }
    foreach letter $letters {
        set gate [dict get $gates $letter]
        set drain [dict get $drains $letter]
        if {[llength $gate] != 1 || [llength $drain] != 1} {
            error "tmc: letter $letter needs one gate net and one drain net"
        }
        if {$drain in [list $source $off]} {
            error "tmc: drain $drain of letter $letter is also the source or the off rail"
        }
        if {$gate in [list $source $off]} {
            error "tmc: gate $gate of letter $letter is on the source or the off rail"
        }
    }
}

# Draw one row of the map, two fingers a unit, with a dummy at each end
proc tmc::ArrayRow {name line options at} {
    dict with options {}
    set pattern D
    set row_gates [list D $off]
    set sd [list $source $source]
    foreach letter [split $line {}] {
        append pattern $letter$letter
        dict set row_gates $letter [dict get $gates $letter]
        lappend sd [dict get $drains $letter] $source
    }
    append pattern D
    lappend sd $source

    # Give every row the same track order, off rail and source outermost
    set used [tmc::Unique [split $line {}]]
    set gate_nets [tmc::Unique [lmap letter $letters {
        if {$letter ni $used} continue
        dict get $gates $letter
    }]]
    set drain_nets [tmc::Unique [lmap letter $letters {
        if {$letter ni $used} continue
        dict get $drains $letter
    }]]
    tmc::row $name -form full -type $type -w $w -l $l -pattern $pattern -gates $row_gates -sd $sd \
        -gatetracks [concat $off $gate_nets $off] -sdtracks [concat $source $drain_nets $source] \
        -at $at
}

# Draw a row of dummies wholly on the off rail
proc tmc::ArrayDummyRow {name columns options at} {
    dict with options {}
    set count [expr {2 * $columns + 2}]
    tmc::row $name -form full -type $type -w $w -l $l -pattern [string repeat D $count] -gates [list D $off] \
        -sd [lrepeat [expr {$count + 1}] $off] -at $at
}

# Space kept between stacked rows, enough for every layer at a row's edge
proc tmc::ArrayGap {} {
    tmc::max [tmc::r m3_space] [tmc::r m2_space] [tmc::r m1_space] [tmc::r li_space] \
        [tmc::r diff_space] [tmc::r poly_space]
}

# Join every net's tracks in all rows with one metal 3 column
# Columns sit on a 0.63 um grid about the middle of the rows, the off rail in
# the middle, the other nets alternately left and right. A column never lands
# on a row's own metal 3 strap of another net. Columns past the row ends get
# their tracks extended on metal 2 in their own lanes.
proc tmc::ArrayColumns {rows nets} {
    set via2 [expr {[tmc::r via2_size] + 2 * [tmc::r m2_over_via2]}]
    set m3_past [expr {[tmc::r m3_over_via2] - [tmc::r m2_over_via2]}]
    set via_end [expr {[tmc::r m2_over_via2_one] - [tmc::r m2_over_via2]}]
    set pitch [expr {$via2 + 2 * $m3_past + [tmc::r m3_space]}]

    # Collect the tracks and the row straps in internal units
    set tracks {}
    set straps {}
    foreach row $rows {
        foreach item [concat [dict get $row sd_tracks] [dict get $row gate_tracks]] {
            lappend tracks [list [lindex $item 0] [tmc::du_rect [lindex $item 1]]]
        }
        dict for {net terms} [dict get $row terms] {
            foreach term [lsearch -all -inline -index 0 $terms met3] {
                lappend straps [list $net [tmc::du_rect [lindex $term 1]]]
            }
        }
    }
    lassign [lindex $tracks 0 1] tx0 - tx1 -
    set bottom [expr {[tmc::min {*}[lmap item $tracks {lindex $item 1 1}]] - $m3_past}]
    set top [expr {[tmc::max {*}[lmap item $tracks {lindex $item 1 3}]] + $m3_past}]
    set first [expr {($tx0 + $tx1) / 2 - $via2 / 2}]

    # Give each net the first free slot in the order 0, -1, 1, -2, 2, ...
    set taken {}
    set place {}
    foreach net $nets {
        for {set i 0} {1} {incr i} {
            set slot [expr {$i % 2 ? -($i + 1) / 2 : $i / 2}]
            set xs [expr {$first + $slot * $pitch}]
            if {$slot in $taken || [tmc::ArrayClash $straps $net \
                    [expr {$xs - $m3_past}] [expr {$xs + $via2 + $m3_past}]]} {
                continue
            }
            lappend taken $slot
            dict set place $net $xs
            break
        }
    }

    # Draw the columns, their vias and any track extensions
    set columns {}
    dict for {net xs} $place {
        set column [list [expr {$xs - $m3_past}] $bottom [expr {$xs + $via2 + $m3_past}] $top]
        tmc::Rect m3 {*}$column
        tmc::Label m3 $net [lindex $column 0] $bottom [lindex $column 2] [expr {$bottom + $via2}]
        lappend columns [list $net $column]
        foreach item [lsearch -all -inline -index 0 $tracks $net] {
            lassign [lindex $item 1] x0 y0 x1 y1
            tmc::Rect v2 $xs $y0 [expr {$xs + $via2}] $y1
            if {$xs - $via_end < $x0} {
                tmc::Rect m2 [expr {$xs - $via_end}] $y0 $x0 $y1
            }
            if {$xs + $via2 + $via_end > $x1} {
                tmc::Rect m2 $x1 $y0 [expr {$xs + $via2 + $via_end}] $y1
            }
        }
    }
    return $columns
}

# Tell whether a column from x0 to x1 comes too near a row strap
# A column may lie exactly on a strap of its own net, whose vias then coincide
# with its own, but not partly over it, where the cuts would be too close.
proc tmc::ArrayClash {straps net x0 x1} {
    set space [tmc::r m3_space]
    foreach strap $straps {
        lassign $strap strap_net rect
        lassign $rect sx0 - sx1 -
        if {$strap_net eq $net && $sx0 == $x0 && $sx1 == $x1} {
            continue
        }
        if {$x1 + $space > $sx0 && $x0 - $space < $sx1} {
            return 1
        }
    }
    return 0
}

# Place a finished cell in the parent with its bounding box at "at", and
# return the use and the shift from the cell's coordinates in internal units
proc tmc::PlaceCell {name parent at} {
    select top cell
    set bbox [tmc::InternalUnits {box values}]
    select clear
    load $parent -silent
    lassign $at ax ay
    tmc::InternalUnits {
        box values $ax $ay $ax $ay
        getcell $name
    }
    set use [lindex [instance list self] 0]
    select clear
    lassign $bbox bx0 by0 bx1 by1
    list $use [expr {$ax - $bx0}] [expr {$ay - $by0}] \
        [list $ax $ay [expr {$ax + $bx1 - $bx0}] [expr {$ay + $by1 - $by0}]]
}

# Name the row cells, top row first, and refuse any that exist
proc tmc::ArrayNames {name count} {
    if {[string trim $name] eq ""} {
        error "tmc: the cell name is empty"
    }
    set names [list ${name}_top]
    for {set i 1} {$i <= $count} {incr i} {
        lappend names ${name}_row$i
    }
    lappend names ${name}_bottom
    foreach cell [concat $name $names] {
        if {[cellname list exists $cell] ne "0"} {
            error "tmc: cell $cell exists already; every generator draws a new cell"
        }
    }
    return $names
}

# Array of two-finger units in the letters of a map, in rows of dummies
proc tmc::unit_array {name args} {
    set o [tmc::Options $args {
        -type n -w {} -l {} -map {} -gates {} -drains {} -source {} -off {} -at {0 0}
    } {-w -l -gates -drains -source -off} {-gates -drains -source -off}]
    set map [dict get $o -map]
    set type [dict get $o -type]
    set letters [tmc::ArrayMap $map [dict get $o -gates] [dict get $o -drains]]
    tmc::ArrayNets $letters [dict get $o -gates] [dict get $o -drains] \
        [dict get $o -source] [dict get $o -off]
    tmc::CheckDevice $type [dict get $o -w] [dict get $o -l]

    # Refuse off-grid sizes here, since each row checks its own only after the
    # rows below it are drawn
    tmc::du [dict get $o -w] -w
    tmc::du [dict get $o -l] -l
    set at [tmc::At [dict get $o -at]]
    set names [tmc::ArrayNames $name [llength $map]]
    tmc::CheckGrid

    select clear
    set parent [cellname list self]
    cellname create $name
    load $name -silent
    set rows [tmc::ArrayStack $names $map [dict create type $type w [dict get $o -w] \
        l [dict get $o -l] letters $letters gates [dict get $o -gates] \
        drains [dict get $o -drains] source [dict get $o -source] off [dict get $o -off]]]

    # Join the rows and fill the gaps of a p array with n-well
    set nets [tmc::Unique [concat [dict get $o -off] \
        [lmap letter $letters {dict get $o -gates $letter}] \
        [lmap letter $letters {dict get $o -drains $letter}] [dict get $o -source]]]
    tmc::Begin
    set columns [tmc::ArrayColumns $rows $nets]
    if {$type eq "p"} {
        lassign [tmc::du_rect [dict get [lindex $rows end] bbox]] x0 y0
        lassign [tmc::du_rect [dict get [lindex $rows 0] bbox]] - - x1 y1
        tmc::Rect nwell $x0 $y0 $x1 $y1
    }
    tmc::Paint 0 0
    property tmc_map $map

    lassign [tmc::PlaceCell $name $parent $at] use dx dy bbox
    tmc::ArrayResult $name $rows $columns $names $map $use $dx $dy $bbox
}

# Draw the rows from the bottom up, top row of the map last before the top dummies
proc tmc::ArrayStack {names map options} {
    set columns [string length [lindex $map 0]]
    set gap [tmc::ArrayGap]
    set y 0
    set rows {}
    set count [llength $names]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set cell [lindex $names $i]
        set at [list 0 [tmc::um $y]]
        if {$i == 0 || $i == $count - 1} {
            set row [tmc::ArrayDummyRow $cell $columns $options $at]
        } else {
            set row [tmc::ArrayRow $cell [lindex $map [expr {$i - 1}]] $options $at]
        }
        set rows [linsert $rows 0 $row]
        set y [expr {[tmc::du [lindex [dict get $row bbox] 3]] + $gap}]
    }
    return $rows
}

# Gather the rows and columns into one result in the caller's micrometres
proc tmc::ArrayResult {name rows columns names map use dx dy bbox} {
    set terms {}
    foreach item $columns {
        lassign $item net rect
        dict lappend terms $net [list met3 $rect]
    }
    set result {}
    foreach row $rows {
        set row [tmc::MapResult $row tmc::du tmc::du]
        foreach key {gates diff sd_tracks gate_tracks} {
            dict lappend result $key {*}[dict get $row $key]
        }
        dict for {net list} [dict get $row terms] {
            dict lappend terms $net {*}$list
        }
    }
    dict set result terms $terms
    set result [tmc::ResultToUm [tmc::ShiftResult $result $dx $dy]]
    dict set result bbox [lmap value $bbox {tmc::um $value}]
    dict set result origin [lrange [dict get $result bbox] 0 1]
    dict set result cell $name
    dict set result use $use
    dict set result rows $names
    dict set result patterns [lmap row $rows {dict get $row pattern}]
    dict set result map $map
    return $result
}
