# Layout check of matched rows and guard rings

namespace eval lc {
    variable rows {}
    variable rings {}
    variable mags {}
    variable results {}

    # Layers read from the layout, as Magic names them in a .mag file
    variable fet_layers {^(mv)?[np](mos|short)}
    variable diff_layers {^(mv)?[np]diffc?$}
    variable tap_layers {
        ptap {psubdiff psubdiffcont}
        ntap {nsubdiff nsubdiffcont}
    }
    variable tap_names {ptap p-tap ntap n-tap}
}

# Settings

# Take a setting from a Tcl variable of the caller, else from the environment
proc lc::setting {name default} {
    set variable ::layout_check_[string tolower $name]
    if {[info exists $variable]} {
        return [set $variable]
    }
    if {[info exists ::env(LAYOUT_CHECK_$name)] && $::env(LAYOUT_CHECK_$name) ne ""} {
        return $::env(LAYOUT_CHECK_$name)
    }
    return $default
}

# Find a cell's structure file in cells/ or, for an example cell, in examples/
proc lc::structure_file {cell} {
    foreach folder {cells examples} {
        if {[file isdirectory [file join $folder $cell]]} {
            return [file join $folder $cell structure.tcl]
        }
    }
    return [file join cells $cell structure.tcl]
}

# Structure file

proc lc::options {what arguments defaults required} {
    if {[llength $arguments] % 2} {
        error "$what: options must come in pairs"
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "$what: unknown option $key (known: [dict keys $defaults])"
        }
        dict set options $key $value
    }
    foreach key $required {
        if {[string trim [dict get $options $key]] eq ""} {
            error "$what: $key is required"
        }
    }
    return $options
}

proc lc::structure_row {name args} {
    variable rows
    variable rings
    set what "row $name"
    if {[dict exists $rows $name] || [dict exists $rings $name]} {
        error "$what is listed twice"
    }
    set o [lc::options $what $args {-pattern {} -gates {} -sd {} -dummies {}} {-pattern -gates -sd}]
    set pattern [dict get $o -pattern]
    if {![regexp {^[A-Za-z]+(\|[A-Za-z]+)*$} $pattern]} {
        error "$what: -pattern $pattern is not letters with | at each break"
    }
    set gates [dict get $o -gates]
    if {[catch {dict size $gates}]} {
        error "$what: -gates is not a list of letters and nets"
    }
    set letters [split [string map {| {}} $pattern] {}]
    foreach letter $letters {
        if {![dict exists $gates $letter]} {
            error "$what: -gates has no net for letter $letter"
        }
    }
    set pieces [split $pattern |]
    set sd [dict get $o -sd]
    if {[llength $sd] != [llength $letters] + [llength $pieces]} {
        error "$what: -sd lists [llength $sd] diffusions, $pattern has\
            [expr {[llength $letters] + [llength $pieces]}]"
    }

    # Refuse dummies that the listed nets do not make R1 dummies
    set dummies [dict get $o -dummies]
    foreach letter $dummies {
        if {![dict exists $gates $letter]} {
            error "$what: dummy letter $letter has no net in -gates"
        }
    }
    if {[llength $dummies] > 0} {
        set first 0
        foreach piece $pieces {
            set last [expr {$first + [string length $piece]}]
            foreach {end outer inner} [list [string index $piece 0] $first [expr {$first + 1}] \
                                           [string index $piece end] $last [expr {$last - 1}]] {
                if {$end ni $dummies} {
                    error "$what: piece $piece does not end in a dummy of {$dummies}"
                }
                if {[lindex $sd $outer] ne [lindex $sd $inner]} {
                    error "$what: -sd puts the two diffusions of an end dummy of $piece on\
                        [lindex $sd $outer] and [lindex $sd $inner]"
                }
            }
            set first [expr {$last + 1}]
        }
    }
    dict set rows $name $o
}

proc lc::structure_ring {name args} {
    variable rows
    variable rings
    variable tap_names
    set what "ring $name"
    if {[dict exists $rows $name] || [dict exists $rings $name]} {
        error "$what is listed twice"
    }
    set o [lc::options $what $args {-tap {} -net {} -encloses {}} {-tap -net -encloses}]
    if {![dict exists $tap_names [dict get $o -tap]]} {
        error "$what: -tap must be ptap or ntap, got [dict get $o -tap]"
    }
    dict set rings $name $o
}

# Read the structure file in an interpreter of its own, which knows only row and ring
proc lc::read_structure {path} {
    variable rows
    variable rings
    if {![file readable $path]} {
        error "cannot read the structure file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set reader [interp create -safe]
    $reader alias row lc::structure_row
    $reader alias ring lc::structure_ring
    set code [catch {$reader eval $text} message]
    interp delete $reader
    if {$code} {
        error "$path: $message"
    }
    if {[dict size $rows] + [dict size $rings] == 0} {
        error "$path lists no row and no ring"
    }
    dict for {name entry} $rings {
        foreach row [dict get $entry -encloses] {
            if {![dict exists $rows $row]} {
                error "$path: ring $name encloses $row, which is not a listed row"
            }
        }
    }
}

# Layout files

# Read a .mag file into a dict of paint (layer to rectangles in internal units),
# uses and properties. Anything that is not a known line of the format fails.
proc lc::read_mag {path} {
    variable mags
    if {[dict exists $mags $path]} {
        return [dict get $mags $path]
    }
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "$path is not a Magic layout (its first line is '[lindex $lines 0]')"
    }

    set scale 2
    set paint {}
    set uses {}
    set properties {}
    set section ""
    set use {}
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set where "$path:$number"
        if {$ended} {
            error "$where: text after << end >>"
        }
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            set section $name
            set ended [expr {$name eq "end"}]
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set numbers [lrange $words 1 end]
        set keyword [lindex $words 0]
        switch -- $keyword {
            magic - tech - timestamp {}
            magscale {
                lassign $numbers up down
                if {[llength $numbers] != 2 || ![string is integer -strict $up] ||
                    ![string is integer -strict $down] || $up < 1 || (2 * $up) % $down} {
                    error "$where: can't use '$line'"
                }
                set scale [expr {2 * $up / $down}]
            }
            rect - tri {
                set count [expr {$keyword eq "rect" ? 4 : 5}]
                if {$section in {"" labels properties} || [llength $numbers] != $count} {
                    error "$where: can't read '$line'"
                }
                foreach value [lrange $numbers 0 3] {
                    if {![string is integer -strict $value]} {
                        error "$where: can't read '$line'"
                    }
                }
                set rect [lmap value [lrange $numbers 0 3] {expr {$value * $scale}}]
                if {$keyword eq "tri"} {
                    dict lappend paint tri:$section $rect
                } else {
                    dict lappend paint $section $rect
                }
            }
            use {
                if {[llength $numbers] < 2} {
                    error "$where: can't read '$line'"
                }
                if {$use ne ""} {
                    lappend uses $use
                }
                set use [dict create cell [lindex $numbers 0] id [lindex $numbers 1] \
                    path [lindex $numbers 2] transform {} array {} where $where]
            }
            transform - box - array {
                set count [expr {$keyword eq "box" ? 4 : 6}]
                if {$use eq "" || [llength $numbers] != $count} {
                    error "$where: can't read '$line'"
                }
                foreach value $numbers {
                    if {![string is integer -strict $value]} {
                        error "$where: can't read '$line'"
                    }
                }
                if {$keyword eq "transform"} {
                    lassign $numbers a b c d e f
                    dict set use transform [list $a $b [expr {$c * $scale}] $d $e [expr {$f * $scale}]]
                } elseif {$keyword eq "array"} {
                    dict set use array $numbers
                }
            }
            rlabel - flabel - label - port {
                if {$section ne "labels"} {
                    error "$where: label line outside << labels >>"
                }
            }
            string {
                if {$section ne "properties" || ![regexp {^string\s+(\S+)\s*(.*)$} $line -> key value]} {
                    error "$where: can't read '$line'"
                }
                dict set properties $key $value
            }
            default {
                error "$where: can't read '$line'"
            }
        }
    }
    if {$use ne ""} {
        lappend uses $use
    }
    if {!$ended} {
        error "$path ends without << end >>"
    }
    foreach item $uses {
        if {[dict get $item transform] eq ""} {
            error "[dict get $item where]: use [dict get $item id] has no transform"
        }
    }
    set mag [dict create path $path paint $paint uses $uses properties $properties]
    dict set mags $path $mag
    return $mag
}

# Geometry

# Compose two transforms {a b c d e f} (x' = a x + b y + c, y' = d x + e y + f),
# the inner one applied first
proc lc::compose {outer inner} {
    lassign $outer oa ob oc od oe of
    lassign $inner ia ib ic id ie if
    list [expr {$oa * $ia + $ob * $id}] [expr {$oa * $ib + $ob * $ie}] [expr {$oa * $ic + $ob * $if + $oc}] \
        [expr {$od * $ia + $oe * $id}] [expr {$od * $ib + $oe * $ie}] [expr {$od * $ic + $oe * $if + $of}]
}

proc lc::move_rect {transform rect} {
    lassign $transform a b c d e f
    lassign $rect x0 y0 x1 y1
    set xa [expr {$a * $x0 + $b * $y0 + $c}]
    set ya [expr {$d * $x0 + $e * $y0 + $f}]
    set xb [expr {$a * $x1 + $b * $y1 + $c}]
    set yb [expr {$d * $x1 + $e * $y1 + $f}]
    list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
}

proc lc::bbox {rects} {
    lassign [lindex $rects 0] x0 y0 x1 y1
    foreach rect $rects {
        lassign $rect a b c d
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }
    list $x0 $y0 $x1 $y1
}

# Tell whether two rectangles overlap or share an edge of some length
proc lc::touch {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    expr {($ax0 < $bx1 && $bx0 < $ax1 && $ay0 <= $by1 && $by0 <= $ay1) ||
          ($ay0 < $by1 && $by0 < $ay1 && $ax0 <= $bx1 && $bx0 <= $ax1)}
}

# Group rectangles into connected pieces, each a list of rectangles, ordered by x then y
proc lc::pieces {rects} {
    set count [llength $rects]
    set group {}
    for {set i 0} {$i < $count} {incr i} {
        lappend group $i
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {[lc::touch [lindex $rects $i] [lindex $rects $j]]} {
                set from [lindex $group $j]
                set to [lindex $group $i]
                if {$from != $to} {
                    set group [lmap g $group {expr {$g == $from ? $to : $g}}]
                }
            }
        }
    }
    set members {}
    foreach rect $rects g $group {
        dict lappend members $g $rect
    }
    set result [lmap {g list} $members {list [lc::bbox $list] $list}]
    set result [lsort -integer -index {0 0} [lsort -integer -index {0 1} $result]]
    lmap item $result {lindex $item 1}
}

# A point well inside a rectangle, for probing its net
proc lc::inside {rect} {
    lassign $rect x0 y0 x1 y1
    list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]
}

# Count things in words, as in "1 gate" and "2 gates"
proc lc::count {number thing} {
    expr {$number == 1 ? "1 $thing" : "$number ${thing}s"}
}

proc lc::um {value} {
    format %.3f [expr {$value * 0.005}]
}

# Lay a compressed grid over the edges of the rectangles and of the extra
# boxes. Each cell is filled, outside, or marked with the number of the hole
# that it lies in when the outside cannot reach it.
proc lc::holes {rects extra} {
    set xs {}
    set ys {}
    foreach rect [concat $rects $extra] {
        lassign $rect x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [concat [expr {[lindex $xs 0] - 1}] $xs [expr {[lindex $xs end] + 1}]]
    set ys [concat [expr {[lindex $ys 0] - 1}] $ys [expr {[lindex $ys end] + 1}]]
    set columns [expr {[llength $xs] - 1}]
    set lines [expr {[llength $ys] - 1}]

    # Fill the cells under a rectangle
    set state [lrepeat [expr {$columns * $lines}] 0]
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set i0 [lsearch -exact -integer $xs $x0]
        set i1 [lsearch -exact -integer $xs $x1]
        set j0 [lsearch -exact -integer $ys $y0]
        set j1 [lsearch -exact -integer $ys $y1]
        for {set i $i0} {$i < $i1} {incr i} {
            for {set j $j0} {$j < $j1} {incr j} {
                lset state [expr {$j * $columns + $i}] filled
            }
        }
    }

    # Mark the outside, then number the holes that are left
    set mark outside
    set start 0
    set hole 0
    while {$start >= 0} {
        set stack [list $start]
        lset state $start $mark
        while {[llength $stack]} {
            set cell [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            set i [expr {$cell % $columns}]
            set j [expr {$cell / $columns}]
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set ni [expr {$i + $di}]
                set nj [expr {$j + $dj}]
                if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $lines} {
                    continue
                }
                set next [expr {$nj * $columns + $ni}]
                if {[lindex $state $next] eq "0"} {
                    lset state $next $mark
                    lappend stack $next
                }
            }
        }
        set start [lsearch -exact $state 0]
        set mark [incr hole]
    }
    dict create xs $xs ys $ys columns $columns state $state holes [expr {$hole - 1}]
}

# List the marks of the grid cells under a box, holes, outside and filled alike
proc lc::marks_under {grid box} {
    lassign $box x0 y0 x1 y1
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    set columns [dict get $grid columns]
    set state [dict get $grid state]
    set marks {}
    for {set i [lsearch -exact -integer $xs $x0]} {$i < [lsearch -exact -integer $xs $x1]} {incr i} {
        for {set j [lsearch -exact -integer $ys $y0]} {$j < [lsearch -exact -integer $ys $y1]} {incr j} {
            lappend marks [lindex $state [expr {$j * $columns + $i}]]
        }
    }
    lsort -unique $marks
}

# Gaps in the outer edge of a band of rectangles, one text for each side that has any
proc lc::edge_gaps {rects} {
    lassign [lc::bbox $rects] bx0 by0 bx1 by1
    set texts {}
    foreach {side along edge low high axis} [list \
            left y [list 0 $bx0] $by0 $by1 x \
            right y [list 2 $bx1] $by0 $by1 x \
            bottom x [list 1 $by0] $bx0 $bx1 y \
            top x [list 3 $by1] $bx0 $bx1 y] {
        lassign $edge index value
        set spans {}
        foreach rect $rects {
            if {[lindex $rect $index] == $value} {
                lassign $rect x0 y0 x1 y1
                lappend spans [expr {$along eq "y" ? [list $y0 $y1] : [list $x0 $x1]}]
            }
        }
        set reach $low
        set gaps {}
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span a b
            if {$a > $reach} {
                lappend gaps "$along [lc::um $reach] to [lc::um $a] um"
            }
            set reach [expr {max($reach, $b)}]
        }
        if {$reach < $high} {
            lappend gaps "$along [lc::um $reach] to [lc::um $high] um"
        }
        if {[llength $gaps]} {
            lappend texts "on the $side side at [join $gaps {, }]"
        }
    }
    return $texts
}

# Hierarchy

# Find every use of a cell with a tmc_pattern or tmc_ring property below a cell,
# with its transform to the top cell
proc lc::find_uses {dir cell transform path arrayed depth} {
    if {$depth > 30} {
        error "the hierarchy under $cell is deeper than 30 levels"
    }
    set mag [lc::read_mag [file join $dir $cell.mag]]
    set found {}
    foreach use [dict get $mag uses] {
        set child [dict get $use cell]
        set child_path [file join $dir $child.mag]
        if {![file exists $child_path] && [dict get $use path] ne ""} {
            set child_path [file join $dir [dict get $use path] $child.mag]
        }
        set child_mag [lc::read_mag $child_path]
        set properties [dict get $child_mag properties]
        set name $path[dict get $use id]
        set moved [lc::compose $transform [dict get $use transform]]
        set under_array [expr {$arrayed || [dict get $use array] ne ""}]
        set kind ""
        if {[dict exists $properties tmc_pattern]} {
            set kind row
        } elseif {[dict exists $properties tmc_ring]} {
            set kind ring
        }
        if {$kind ne ""} {
            if {$under_array} {
                error "$child is used in an array ($name), which the check does not read"
            }
            lappend found [dict create kind $kind cell $child use $name transform $moved \
                mag $child_mag dir [file dirname $child_path]]
        } else {
            lappend found {*}[lc::find_uses [file dirname $child_path] $child $moved $name/ \
                $under_array [expr {$depth + 1}]]
        }
    }
    return $found
}

# Nets

# Read the nets at points of a cell with Magic, each point given as
# {layer x y} in internal units, naming each net by the cell's own labels
proc lc::probe {dir cell points} {
    path search $dir
    load $cell -silent
    set expected [file normalize [file join $dir $cell]]
    set loaded [cellname list filepath $cell]
    if {[file normalize $loaded] ne $expected} {
        error "Magic loaded $cell from $loaded, not from $dir"
    }
    units internal
    snap internal
    set names {}
    foreach point $points {
        lassign $point layer x y
        box values $x $y [expr {$x + 1}] [expr {$y + 1}]
        select clear
        select area $layer
        set node [getnode]
        select clear
        if {[llength $node] != 1} {
            error "$cell: no single net of $layer at [lc::um $x], [lc::um $y] um (got '$node')"
        }
        lappend names [lindex $node 0]
    }
    return $names
}

# Rows

# Read a row from its layout as pieces of diffusion, each with the nets of its
# gates and diffusions from left to right
proc lc::read_row {dir cell mag} {
    variable fet_layers
    variable diff_layers
    set fets {}
    set diffs {}
    dict for {layer rects} [dict get $mag paint] {
        if {[regexp {^tri:} $layer]} {
            set base [string range $layer 4 end]
            if {[regexp $fet_layers $base] || [regexp $diff_layers $base]} {
                error "$cell has a non-Manhattan $base shape, which the check does not read"
            }
            continue
        }
        if {[regexp $fet_layers $layer]} {
            foreach rect $rects {
                lappend fets [list $layer $rect]
            }
        } elseif {[regexp $diff_layers $layer]} {
            foreach rect $rects {
                lappend diffs [list $layer $rect]
            }
        }
    }
    if {[llength $fets] == 0} {
        error "$cell has no transistor gate"
    }

    # Split the active area into strips, and each strip into gates and diffusions
    set layer_of {}
    foreach item [concat $fets $diffs] {
        dict set layer_of [lindex $item 1] [lindex $item 0]
    }
    set fet_rects [lmap item $fets {lindex $item 1}]
    set strips {}
    set points {}
    foreach strip [lc::pieces [dict keys $layer_of]] {
        set gate_rects {}
        set diff_rects {}
        foreach rect $strip {
            if {$rect in $fet_rects} {
                lappend gate_rects $rect
            } else {
                lappend diff_rects $rect
            }
        }
        set gates [lc::pieces $gate_rects]
        set diffusions [lc::pieces $diff_rects]

        # Probe each gate and each diffusion once
        set order {}
        foreach kind {gate diffusion} list [list $gates $diffusions] {
            foreach part $list {
                set rect [lindex $part 0]
                lassign [lc::inside $rect] x y
                lappend points [list [dict get $layer_of $rect] $x $y]
                lappend order [list $kind [lindex [lc::bbox $part] 0] [lindex [lc::bbox $part] 2]]
            }
        }
        lappend strips [dict create gates [llength $gates] diffusions [llength $diffusions] \
            order $order bbox [lc::bbox $strip]]
    }
    set names [lc::probe $dir $cell $points]

    # Put the nets in order along each strip and require diffusion and gate to alternate
    set result {}
    set index 0
    foreach strip $strips {
        set items {}
        foreach entry [dict get $strip order] {
            lappend items [list {*}$entry [lindex $names $index]]
            incr index
        }
        set items [lsort -integer -index 1 $items]
        set kinds [lmap item $items {lindex $item 0}]
        set expected [list diffusion]
        for {set i 0} {$i < [dict get $strip gates]} {incr i} {
            lappend expected gate diffusion
        }
        set alternate [expr {$kinds eq $expected}]
        for {set i 1} {$alternate && $i < [llength $items]} {incr i} {
            if {[lindex $items $i 1] < [lindex $items [expr {$i - 1}] 2]} {
                set alternate 0
            }
        }
        set gate_nets {}
        set diffusion_nets {}
        foreach item $items {
            lappend [expr {[lindex $item 0] eq "gate" ? "gate_nets" : "diffusion_nets"}] [lindex $item 3]
        }
        lappend result [dict create gates $gate_nets diffusions $diffusion_nets \
            alternate $alternate bbox [dict get $strip bbox]]
    }
    return $result
}

# Tell whether the end gate of a strip is an R1 dummy, with its gate on the
# off rail and both diffusions on the common source
proc lc::dummy_problem {side gate outer inner off source} {
    if {$gate ne $off} {
        return "$side dummy gate on $gate, not the off rail $off"
    }
    foreach which {outer inner} net [list $outer $inner] {
        if {$net ne $source} {
            return "$side dummy's $which diffusion on $net, not the common source $source"
        }
    }
    return ""
}

# Compare a row read from the layout with its structure entry, and list the problems
proc lc::row_problems {name entry strips properties} {
    set pattern [dict get $entry -pattern]
    set gates [dict get $entry -gates]
    set sd [dict get $entry -sd]
    set dummies [dict get $entry -dummies]
    set pieces [split $pattern |]
    set problems {}

    if {[llength $strips] != [llength $pieces]} {
        set counts [lmap strip $strips {llength [dict get $strip gates]}]
        lappend problems "[llength $strips] pieces of diffusion with {$counts} gates where\
            $pattern has [llength $pieces]"
        return $problems
    }

    # Check the gate count and the end dummies of each piece
    set first_sd 0
    set whole 1
    set number 0
    foreach piece $pieces strip $strips {
        incr number
        set prefix [expr {[llength $pieces] > 1 ? "piece $number ($piece): " : ""}]
        set found [dict get $strip gates]
        set nets [dict get $strip diffusions]
        set last_sd [expr {$first_sd + [string length $piece]}]
        if {![dict get $strip alternate]} {
            lappend problems "${prefix}gates and diffusions do not alternate along the strip"
            set whole 0
            set first_sd [expr {$last_sd + 1}]
            continue
        }
        set ends {}
        if {[llength $dummies] > 0} {
            set left [lc::dummy_problem left [lindex $found 0] [lindex $nets 0] [lindex $nets 1] \
                [dict get $gates [string index $piece 0]] [lindex $sd $first_sd]]
            set right [lc::dummy_problem right [lindex $found end] [lindex $nets end] [lindex $nets end-1] \
                [dict get $gates [string index $piece end]] [lindex $sd $last_sd]]
            set ends [list $left $right]
        }
        if {[llength $found] != [string length $piece]} {
            set count "[llength $found] gates where $piece has [string length $piece]"
            set missing {}
            foreach side {left right} problem $ends {
                if {$problem ne ""} {
                    lappend missing $side
                }
            }
            if {[llength $found] < [string length $piece] && [llength $missing] == 1} {
                lappend problems "${prefix}$missing dummy missing, $count and the $missing end gate is on\
                    [lindex $found [expr {$missing eq "left" ? 0 : "end"}]]"
            } else {
                lappend problems "${prefix}$count"
                foreach problem $ends {
                    if {$problem ne ""} {
                        lappend problems "${prefix}$problem"
                    }
                }
            }
            set whole 0
        } else {
            foreach problem $ends {
                if {$problem ne ""} {
                    lappend problems "${prefix}$problem"
                }
            }
        }
        set first_sd [expr {$last_sd + 1}]
    }

    # Follow every gate and diffusion along the pattern
    if {$whole} {
        set found_gates [concat {*}[lmap strip $strips {dict get $strip gates}]]
        set found_sd [concat {*}[lmap strip $strips {dict get $strip diffusions}]]
        set letters [split [string map {| {}} $pattern] {}]
        set wrong_gates {}
        set number 0
        foreach letter $letters net $found_gates {
            incr number
            if {$net ne [dict get $gates $letter]} {
                lappend wrong_gates "gate $number is on $net where $pattern has\
                    $letter on [dict get $gates $letter]"
            }
        }
        set wrong_sd {}
        set number 0
        foreach expected $sd net $found_sd {
            incr number
            if {$net ne $expected} {
                lappend wrong_sd "diffusion $number is on $net where the pattern has $expected"
            }
        }
        if {[llength $wrong_gates] + [llength $wrong_sd] > 0} {
            lappend problems "fingers do not follow $pattern: [lindex [concat $wrong_gates $wrong_sd] 0]\
                ([llength $wrong_gates] of [llength $letters] gates and [llength $wrong_sd] of\
                [llength $sd] diffusions differ)"
        }
    }

    if {[dict get $properties tmc_pattern] ne $pattern} {
        lappend problems "its tmc_pattern property is [dict get $properties tmc_pattern], the\
            structure file has $pattern"
    }
    return $problems
}

# Rings

# Compare a ring read from the layout with its structure entry, and return the
# problems and the text of a good ring
proc lc::ring_problems {name entry use rows_found} {
    variable tap_layers
    variable tap_names
    set mag [dict get $use mag]
    set paint [dict get $mag paint]
    set transform [dict get $use transform]
    set want [dict get $entry -tap]
    set other [expr {$want eq "ptap" ? "ntap" : "ptap"}]

    # Read the tap of each type from the layout
    set taps {}
    foreach type {ptap ntap} {
        set rects {}
        foreach layer [dict get $tap_layers $type] {
            if {[dict exists $paint tri:$layer]} {
                error "$name has a non-Manhattan $layer shape, which the check does not read"
            }
            if {[dict exists $paint $layer]} {
                foreach rect [dict get $paint $layer] {
                    lappend rects [list $layer $rect]
                }
            }
        }
        dict set taps $type $rects
    }
    set rects [dict get $taps $want]
    if {[llength $rects] == 0} {
        if {[llength [dict get $taps $other]] > 0} {
            return [list [list "is [dict get $tap_names $other] where the structure file has\
                [dict get $tap_names $want]"]]
        }
        return [list [list "has no tap"]]
    }
    set problems {}
    if {[llength [dict get $taps $other]] > 0} {
        lappend problems "holds [dict get $tap_names $other] beside its [dict get $tap_names $want]"
    }

    # An n-tap ring must lie in n-well of its own cell
    if {$want eq "ntap"} {
        set wells [expr {[dict exists $paint nwell] ? [dict get $paint nwell] : {}}]
        set grid [lc::holes $wells [lmap item $rects {lindex $item 1}]]
        foreach item $rects {
            if {"filled" ni [lc::marks_under $grid [lindex $item 1]] ||
                [llength [lc::marks_under $grid [lindex $item 1]]] != 1} {
                lappend problems "n-tap outside the n-well at [lc::um [lindex $item 1 0]],\
                    [lc::um [lindex $item 1 1]] um of the ring cell"
                break
            }
        }
    }

    # Read the net of each connected piece of tap
    set layer_of {}
    foreach item $rects {
        dict set layer_of [lindex $item 1] [lindex $item 0]
    }
    set pieces [lc::pieces [dict keys $layer_of]]
    set points [lmap piece $pieces {
        list [dict get $layer_of [lindex $piece 0]] {*}[lc::inside [lindex $piece 0]]
    }]
    set nets [lsort -unique [lc::probe [dict get $use dir] [dict get $use cell] $points]]
    set tap [dict get $tap_names $want]
    if {[llength $nets] > 1} {
        lappend problems "$tap is on [llength $nets] nets: [join $nets {, }]"
    } elseif {$nets ne [dict get $entry -net]} {
        lappend problems "$tap is on $nets where the structure file has [dict get $entry -net]"
    }

    # Require one closed loop in the top cell's coordinates around every row it encloses
    set moved [lmap piece $pieces {lmap rect $piece {lc::move_rect $transform $rect}}]
    set boxes {}
    foreach row [dict get $entry -encloses] {
        if {[dict exists $rows_found $row]} {
            foreach box [dict get $rows_found $row] {
                lappend boxes [list $row $box]
            }
        }
    }
    set grid [lc::holes [concat {*}$moved] [lmap item $boxes {lindex $item 1}]]
    if {[llength $pieces] > 1} {
        set gaps [lc::edge_gaps [concat {*}$moved]]
        set text "open, the $tap is in [llength $pieces] pieces"
        if {[llength $gaps]} {
            append text " with gaps [join $gaps { and }]"
        }
        lappend problems $text
    } elseif {[dict get $grid holes] == 0} {
        set gaps [lc::edge_gaps [concat {*}$moved]]
        if {[llength $gaps]} {
            lappend problems "open, the $tap has a gap [join $gaps { and }]"
        } else {
            lappend problems "open, the $tap encloses nothing"
        }
    } elseif {[dict get $grid holes] > 1} {
        lappend problems "the $tap makes [dict get $grid holes] loops, not one"
    } else {
        foreach item $boxes {
            lassign $item row box
            if {[lc::marks_under $grid $box] ne "1"} {
                lappend problems "row $row is not inside the loop"
            }
        }
    }
    if {[llength $problems] == 0} {
        return [list {} "closed $tap loop on $nets around [lc::count [llength $boxes] row]"]
    }
    return [list $problems]
}

# Report

proc lc::report {kind name problems {good ""}} {
    variable results
    if {[llength $problems] == 0} {
        puts "ok   $kind $name: $good"
        lappend results pass
    } else {
        puts "FAIL $kind $name: [lindex $problems 0]"
        foreach problem [lrange $problems 1 end] {
            puts "     $kind $name: $problem"
        }
        lappend results fail
    }
    flush stdout
}

proc lc::run {cell dir structure} {
    variable rows
    variable rings

    lc::read_structure $structure
    set uses [lc::find_uses $dir $cell {1 0 0 0 1 0} "" 0 0]

    # Refuse a row or ring in the layout that the structure file does not list
    foreach use $uses {
        set name [dict get $use cell]
        set kind [dict get $use kind]
        if {![dict exists [expr {$kind eq "row" ? $rows : $rings}] $name]} {
            lc::report $kind $name [list "[dict get $use use] is in the layout but not in $structure"]
        }
    }

    # Check each listed row, and keep the box of its diffusion in the top cell
    set rows_found {}
    dict for {name entry} $rows {
        set matching {}
        foreach use $uses {
            if {[dict get $use cell] eq $name && [dict get $use kind] eq "row"} {
                lappend matching $use
            }
        }
        if {[llength $matching] == 0} {
            lc::report row $name [list "missing, no subcell $name with a tmc_pattern property"]
            continue
        }
        set mag [dict get [lindex $matching 0] mag]
        if {[catch {lc::read_row [dict get [lindex $matching 0] dir] $name $mag} strips]} {
            lc::report row $name [list "can't be read: $strips"]
            continue
        }
        foreach use $matching {
            set box [lc::bbox [lmap strip $strips {dict get $strip bbox}]]
            dict lappend rows_found $name [lc::move_rect [dict get $use transform] $box]
        }
        set problems [lc::row_problems $name $entry $strips [dict get $mag properties]]
        set gate_count [llength [concat {*}[lmap strip $strips {dict get $strip gates}]]]
        set good "[dict get $entry -pattern], [lc::count $gate_count gate] on the listed nets"
        if {[llength [dict get $entry -dummies]]} {
            append good ", end dummies off"
        }
        if {[llength $matching] > 1} {
            append good ", [llength $matching] uses"
        }
        lc::report row $name $problems $good
    }

    # Check each listed ring
    dict for {name entry} $rings {
        set matching {}
        foreach use $uses {
            if {[dict get $use cell] eq $name && [dict get $use kind] eq "ring"} {
                lappend matching $use
            }
        }
        if {[llength $matching] == 0} {
            lc::report ring $name [list "missing, no subcell $name with a tmc_ring property"]
            continue
        }
        foreach use $matching {
            if {[catch {lc::ring_problems $name $entry $use $rows_found} result]} {
                set result [list [list "can't be read: $result"]]
            }
            lassign $result problems good
            lc::report ring $name $problems $good
        }
    }
}

# Run the check on one cell, and fail on any error inside it
set lc_cell [lc::setting CELL ""]
set lc_dir [lc::setting DIR build/layout]
set lc_structure [lc::setting STRUCTURE [lc::structure_file $lc_cell]]
if {$lc_cell eq ""} {
    puts "FAIL layout check: no cell given (set LAYOUT_CHECK_CELL)"
    flush stdout
    exit 1
}
puts "layout check $lc_cell: [file join $lc_dir $lc_cell.mag] against $lc_structure"
if {[catch {lc::run $lc_cell $lc_dir $lc_structure} message]} {
    puts "FAIL layout check $lc_cell: $message"
    puts "layout check $lc_cell: FAIL, the check could not finish"
    flush stdout
    exit 1
}
set lc_failed [llength [lsearch -all $lc::results fail]]
set lc_count [llength $lc::results]
if {$lc_failed > 0} {
    puts "layout check $lc_cell: FAIL, $lc_failed of $lc_count rows and rings"
    flush stdout
    exit 1
}
puts "layout check $lc_cell: PASS, $lc_count rows and rings"
flush stdout
