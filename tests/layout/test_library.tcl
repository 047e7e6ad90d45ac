# Layout library test

set root [file normalize [file join [file dirname [info script]] .. ..]]
set out [file join $root build layout test_library]
file mkdir $out
foreach stale [glob -nocomplain -directory $out *.mag *.ext *.spice *.gds] {
    file delete $stale
}

set passed 0
set failed 0

proc check {name ok {detail ""}} {
    global passed failed
    if {$ok} {
        incr passed
        puts "ok   $name"
    } else {
        incr failed
        puts "FAIL $name $detail"
    }
}

# Run a body that must raise an error matching a pattern and create no cell
proc refuses {name pattern body} {
    set before [lsort [cellname list allcells]]
    set code [catch {uplevel 1 $body} message]
    set created {}
    foreach cell [cellname list allcells] {
        if {$cell ni $before} {
            lappend created $cell
        }
    }
    check $name [expr {$code == 1 && [string match $pattern $message] && [llength $created] == 0}] \
        "(got: $message, new cells: $created)"
}

# Run a body that must draw the named cell, and return its result
proc draws {name cell body} {
    set code [catch {uplevel 1 $body} result]
    check $name [expr {$code == 0 && [cellname list exists $cell] eq $cell &&
        [dict exists $result bbox]}] "(got: $result)"
    return $result
}

# Size of the first gate of a row result
proc gate_size {result} {
    if {[catch {lindex [dict get $result gates] 0 1} rect] || [llength $rect] != 4} {
        return {}
    }
    lassign $rect x0 y0 x1 y1
    list [format %.3f [expr {$x1 - $x0}]] [format %.3f [expr {$y1 - $y0}]]
}

proc inside {box outer} {
    lassign $box x0 y0 x1 y1
    lassign $outer ox0 oy0 ox1 oy1
    expr {$x0 >= $ox0 - 1e-6 && $y0 >= $oy0 - 1e-6 && $x1 <= $ox1 + 1e-6 && $y1 <= $oy1 + 1e-6}
}

proc report_size {result} {
    lassign [dict get $result bbox] x0 y0 x1 y1
    puts [format "size: %-18s %6.3f x %6.3f um" [dict get $result cell] [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

proc length {rect} {
    lassign $rect x0 y0 x1 y1
    expr {$x1 - $x0}
}

# Mean centre of the gates of one letter along x (axis 0) or y (axis 1)
proc centroid {result letter {axis 0}} {
    set sum 0.0
    set count 0
    foreach item [lsearch -all -inline -index 0 [dict get $result gates] $letter] {
        set rect [lindex $item 1]
        set sum [expr {$sum + ([lindex $rect $axis] + [lindex $rect $axis+2]) / 2.0}]
        incr count
    }
    expr {$count ? $sum / $count : "none"}
}

proc count_gates {result letter} {
    llength [lsearch -all -index 0 [dict get $result gates] $letter]
}

# Count the metal 3 columns of each net, those that span every column's height
proc columns {result} {
    set heights {}
    dict for {net terms} [dict get $result terms] {
        foreach term [lsearch -all -inline -index 0 $terms met3] {
            lassign [lindex $term 1] x0 y0 x1 y1
            dict lappend heights $net [format %.3f [expr {$y1 - $y0}]]
        }
    }
    set full [tcl::mathfunc::max {*}[concat {*}[dict values $heights]]]
    lmap net [dict keys $heights] {llength [lsearch -all [dict get $heights $net] $full]}
}

proc has_keys {result keys} {
    set missing {}
    foreach key $keys {
        if {![dict exists $result $key]} {
            lappend missing $key
        }
    }
    return $missing
}

# Pairs of metal 3 rectangles of different nets that come closer than 0.3 um
proc m3_clashes {result} {
    set rects {}
    dict for {net terms} [dict get $result terms] {
        foreach term [lsearch -all -inline -index 0 $terms met3] {
            lappend rects [list $net {*}[lindex $term 1]]
        }
    }
    set clashes {}
    foreach first $rects {
        foreach second $rects {
            lassign $first net_a ax0 ay0 ax1 ay1
            lassign $second net_b bx0 by0 bx1 by1
            if {$net_a ne $net_b && $ax1 + 0.3 > $bx0 + 1e-6 && $bx1 + 0.3 > $ax0 + 1e-6 &&
                    $ay1 + 0.3 > $by0 + 1e-6 && $by1 + 0.3 > $ay0 + 1e-6} {
                lappend clashes "$net_a/$net_b"
            }
        }
    }
    return $clashes
}

# Contacts of a net on one side of a compact row, the gate ones above the strip
proc side_contacts {result net side} {
    set top [lindex [dict get $result diff] 0 1 3]
    set found {}
    foreach item [lsearch -all -inline -index 0 [dict get $result contacts] $net] {
        set rect [lindex $item 1]
        if {([lindex $rect 1] >= $top - 1e-6) == ($side eq "gate")} {
            lappend found $rect
        }
    }
    return $found
}

# Bars of a compact row, as {side net}, whose ends are not the first and last
# contact of their net under them plus the metal 1 end rule
proc stretched {result} {
    set past [tmc::rule m1_over_mcon_one]
    set found {}
    foreach side {sd gate} {
        foreach item [dict get $result ${side}_bars] {
            lassign $item net rect
            lassign $rect x0 - x1
            set lows {}
            set highs {}
            foreach contact [side_contacts $result $net $side] {
                if {[lindex $contact 0] >= $x0 - 1e-6 && [lindex $contact 2] <= $x1 + 1e-6} {
                    lappend lows [lindex $contact 0]
                    lappend highs [lindex $contact 2]
                }
            }
            if {$lows eq "" || abs([tmc::min {*}$lows] - $past - $x0) > 1e-6 ||
                    abs([tmc::max {*}$highs] + $past - $x1) > 1e-6} {
                lappend found [list $side $net]
            }
        }
    }
    return $found
}

# Nets of a compact row whose one bar on a side leaves a contact of that side out
proc uncovered {result} {
    set found {}
    foreach side {sd gate} {
        foreach item [dict get $result ${side}_bars] {
            lassign $item net rect
            if {[bar_count $result $side $net] > 1} {
                continue
            }
            foreach contact [side_contacts $result $net $side] {
                if {[lindex $contact 0] < [lindex $rect 0] - 1e-6 || [lindex $contact 2] > [lindex $rect 2] + 1e-6} {
                    lappend found [list $side $net]
                    break
                }
            }
        }
    }
    return $found
}

# Height of a bar edge over the bottom of the strip, since a bar below the
# strip moves the box
proc from_strip {result side net edge} {
    expr {[lindex [tmc::bar $result $side $net] $edge] - [lindex [dict get $result diff] 0 1 1]}
}

proc bar_count {result side net} {
    llength [lsearch -all -index 0 [dict get $result ${side}_bars] $net]
}

# Labels of a cell, one item per label, read with the cell loaded for editing
proc cell_labels {cell} {
    select clear
    set parent [cellname list self]
    load $cell -silent
    select top cell
    select area
    set labels [lmap item [lindex [what -list] 1] {lindex $item 0}]
    select clear
    load $parent -silent
    return $labels
}

# Paint of the edit cell at a point in micrometres
proc paint_at {x y} {
    set cx [tmc::du [tmc::on_grid $x]]
    set cy [tmc::du [tmc::on_grid $y]]
    tmc::InternalUnits {
        box values [expr {$cx - 1}] [expr {$cy - 1}] [expr {$cx + 1}] [expr {$cy + 1}]
        select area
        set found [lindex [what -list] 0]
        select clear
    }
    return $found
}

# Paint of the edit cell anywhere within 50 um of the origin
proc any_paint {} {
    tmc::InternalUnits {
        box values -10000 -10000 10000 10000
        select area
        set found [lindex [what -list] 0]
        select clear
    }
    return $found
}

# Run a routing call that must raise an error matching a pattern and paint
# nothing, in a cell of its own
proc refuses_paint {name pattern body} {
    global refusal_cells
    select clear
    set parent [cellname list self]
    set cell rt_refused_[incr refusal_cells]
    cellname create $cell
    load $cell -silent
    set code [catch {uplevel 1 $body} message]
    set painted [any_paint]
    load $parent -silent
    check $name [expr {$code == 1 && [string match $pattern $message] && $painted eq ""}] \
        "(got: $message, painted: $painted)"
}
set refusal_cells 0

# Box of a placed instance in micrometres
proc instance_box {use} {
    select cell $use
    tmc::InternalUnits {
        set units [box values]
    }
    select clear
    lmap value $units {tmc::um $value}
}

proc same_rect {a b} {
    foreach p $a q $b {
        if {$p eq "" || $q eq "" || abs($p - $q) > 1e-6} {
            return 0
        }
    }
    return 1
}

# Rectangles of a result dict whose corners are out of order
proc disordered {result} {
    set found {}
    set rects [list [dict get $result bbox]]
    foreach key {sd_bars gate_bars contacts diff gates} {
        foreach item [dict get $result $key] {
            lappend rects [lindex $item 1]
        }
    }
    dict for {net items} [dict get $result terms] {
        foreach item $items {
            lappend rects [lindex $item 1]
        }
    }
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$x0 >= $x1 || $y0 >= $y1} {
            lappend found $rect
        }
    }
    return $found
}

puts "test: loading the package"
lappend auto_path [file join $root tyrmatchcells]
check "package loads" [expr {![catch {package require tyrmatchcells} version]}] $version

puts "test: rule table"
set bad {}
dict for {key entry} $tmc::rules {
    lassign $entry value name
    if {$name eq "" || ![string is double -strict $value] || $value <= 0} {
        lappend bad $key
    }
}
check "every rule has a value and a kit rule name ([dict size $tmc::rules] rules)" \
    [expr {[llength $bad] == 0}] $bad
set bad {}
dict for {key entry} $tmc::limits {
    lassign $entry value note
    if {$note eq "" || ![string is double -strict $value] || $value <= 0 || [dict exists $tmc::rules $key]} {
        lappend bad $key
    }
}
check "every library limit has a value and a note, apart from the rules ([dict size $tmc::limits] limits)" \
    [expr {[llength $bad] == 0}] $bad

drc off
cellname create tmc_demo
load tmc_demo -silent

puts "test: refused arguments"
refuses "pfet_01v8_lvt below 0.35 um is refused" "*L >= 0.35*" {
    tmc::pair bad_p -form full -type p -w 1 -l 0.15 -gates {GA GB} -drains {DA DB} -source S -off VDD
}
refuses "nfet_01v8_lvt below 0.42 um is refused" "*below 0.42*" {
    tmc::pair bad_n -form full -type n -w 0.3 -l 0.15 -gates {GA GB} -drains {DA DB} -source S -off VSS
}
refuses "off-grid size is refused" "*grid*" {
    tmc::pair bad_grid -form full -type n -w 1.0003 -l 0.15 -gates {GA GB} -drains {DA DB} -source S -off VSS
}
refuses "two sources without -split are refused" "*-split 1*" {
    tmc::pair bad_source -form full -type n -w 1 -l 0.15 -gates {GA GB} -drains {DA DB} -source {SA SB} -off VSS
}
refuses "unknown option is refused" "*unknown option*" {
    tmc::guard_ring bad_ring -type p -box {0 0 5 5} -net VSS -colour red
}

# Draw the accepted cases into a cell of their own, away from the demo
cellname create tmc_limits
load tmc_limits -silent

puts "test: sizes at the kit's limits"
refuses "pfet L 0.345 um is refused" "*L >= 0.35*" {
    tmc::row bad_p_l -form full -type p -w 0.42 -l 0.345 -pattern A -gates {A G} -sd {S D}
}
set result [draws "pfet L 0.35 um draws" lim_p_l {
    tmc::row lim_p_l -form full -type p -w 0.42 -l 0.35 -pattern A -gates {A G} -sd {S D}
}]
check "pfet L 0.35 um gate is 0.35 x 0.42 um" [expr {[gate_size $result] eq {0.350 0.420}}] [gate_size $result]
refuses "pfet W 0.415 um is refused" "*below 0.42*" {
    tmc::row bad_p_w -form full -type p -w 0.415 -l 0.35 -pattern A -gates {A G} -sd {S D}
}
set result [draws "pfet W 0.42 um draws" lim_p_w {
    tmc::pair lim_p_w -form full -type p -w 0.42 -l 0.35 -gates {GA GB} -drains {DA DB} -source S -off VDD
}]
check "pfet W 0.42 um gate is 0.35 x 0.42 um" [expr {[gate_size $result] eq {0.350 0.420}}] [gate_size $result]
refuses "nfet L 0.145 um is refused" "*below 0.15*" {
    tmc::row bad_n_l -form full -type n -w 0.42 -l 0.145 -pattern A -gates {A G} -sd {S D}
}
refuses "nfet W 0.415 um is refused" "*below 0.42*" {
    tmc::row bad_n_w -form full -type n -w 0.415 -l 0.15 -pattern A -gates {A G} -sd {S D}
}
set result [draws "nfet W 0.42 um, L 0.15 um draws" lim_n {
    tmc::row lim_n -form full -type n -w 0.42 -l 0.15 -pattern A -gates {A G} -sd {S D}
}]
check "nfet gate is 0.15 x 0.42 um" [expr {[gate_size $result] eq {0.150 0.420}}] [gate_size $result]

puts "test: device types and splits"
refuses "row of type nokit is refused" "*-type must be n or p*" {
    tmc::row bad_type -form full -type nokit -w 0.42 -l 0.15 -pattern A -gates {A G} -sd {S D}
}
refuses "pair of type nokit is refused" "*-type must be n or p*" {
    tmc::pair bad_type -form full -type nokit -w 1 -l 0.15 -gates {GA GB} -drains {DA DB} -source S -off VSS
}
refuses "ring of type nokit is refused" "*-type must be p*or n*" {
    tmc::guard_ring bad_type -type nokit -box {0 0 5 5} -net VSS
}
foreach split {3 one} {
    refuses "-split $split is refused" "*-split must be 0, 1 or 2*" {
        tmc::pair bad_split -form full -type n -w 1 -l 0.15 -gates {GA GB} -drains {DA DB} -source {SA SB} \
            -off VSS -split $split
    }
}

puts "test: library limits"
set result [draws "W 100 um draws" lim_w {
    tmc::row lim_w -form full -type n -w 100 -l 0.15 -pattern A -gates {A G} -sd {S D}
}]
check "W 100 um gate is 0.15 x 100 um" [expr {[gate_size $result] eq {0.150 100.000}}] [gate_size $result]
refuses "W 100.005 um is refused" "*above the library limit of 100 um*" {
    tmc::row bad_w -form full -type n -w 100.005 -l 0.15 -pattern A -gates {A G} -sd {S D}
}
refuses "W 1e9 um is refused" "*above the library limit of 100 um*" {
    tmc::row bad_w -form full -type n -w 1e9 -l 0.15 -pattern A -gates {A G} -sd {S D}
}
set result [draws "L 20 um draws" lim_l {
    tmc::row lim_l -form full -type p -w 0.42 -l 20 -pattern A -gates {A G} -sd {S D}
}]
check "L 20 um gate is 20 x 0.42 um" [expr {[gate_size $result] eq {20.000 0.420}}] [gate_size $result]
refuses "L 20.005 um is refused" "*above the library limit of 20 um*" {
    tmc::row bad_l -form full -type p -w 0.42 -l 20.005 -pattern A -gates {A G} -sd {S D}
}

# Alternate the diffusions of a long row between two nets
proc long_row {name count} {
    set sd [lrepeat [expr {$count + 1}] S]
    for {set i 1} {$i <= $count} {incr i 2} {
        lset sd $i D
    }
    tmc::row $name -form full -type n -w 0.42 -l 0.15 -pattern [string repeat A $count] -gates {A G} -sd $sd
}
set result [draws "500 gates draw" lim_gates {long_row lim_gates 500}]
check "500 gates come back" [expr {[llength [dict get $result gates]] == 500}]
refuses "501 gates are refused" "*501 gates, above the library limit of 500*" {
    long_row bad_gates 501
}
draws "ring of 1000 um draws" lim_ring {
    tmc::guard_ring lim_ring -type p -box {0 0 1000 1000} -net VSS
}
refuses "ring of 1000.005 um is refused" "*side of 1000.005 um, above the library limit of 1000 um*" {
    tmc::guard_ring bad_ring -type p -box {0 0 1000 1000.005} -net VSS
}
refuses "ring grown around 1000 um is refused" "*above the library limit of 1000 um*" {
    tmc::guard_ring bad_ring -type n -around {0 0 1000 1000} -net VDD
}
set result [draws "via stack of 1000 um draws" lim_via {
    tmc::via_stack lim_via -from li1 -to met1 -box {0 0 1000 0.5}
}]
refuses "via stack of 1000.005 um is refused" "*side of 1000.005 um, above the library limit of 1000 um*" {
    tmc::via_stack bad_via -from li1 -to met1 -box {0 0 1000.005 0.5}
}
draws "row at 100000 um draws" lim_far {
    tmc::row lim_far -form full -type n -w 0.42 -l 0.15 -pattern A -gates {A G} -sd {S D} -at {100000 -100000}
}
refuses "row at 100000.005 um is refused" "*-at of 100000.005 um is beyond the library limit*" {
    tmc::row bad_far -form full -type n -w 0.42 -l 0.15 -pattern A -gates {A G} -sd {S D} -at {100000.005 0}
}
refuses "row at 1e9 um is refused" "*-at of 1e9 um is beyond the library limit*" {
    tmc::row bad_far -form full -type n -w 0.42 -l 0.15 -pattern A -gates {A G} -sd {S D} -at {1e9 0}
}

puts "test: negative and garbled sizes"
refuses "negative W is refused" "*W = -1 um is below 0.42*" {
    tmc::row bad_w -form full -type n -w -1 -l 0.15 -pattern A -gates {A G} -sd {S D}
}
refuses "garbled W is refused" "*-w must be a number of micrometres, got {1,0}*" {
    tmc::row bad_w -form full -type n -w 1,0 -l 0.15 -pattern A -gates {A G} -sd {S D}
}
refuses "L of NaN is refused" "*-l must be a number of micrometres*" {
    tmc::row bad_l -form full -type n -w 1 -l NaN -pattern A -gates {A G} -sd {S D}
}
refuses "garbled -at is refused" "*-at must be a number of micrometres*" {
    tmc::row bad_at -form full -type n -w 1 -l 0.15 -pattern A -gates {A G} -sd {S D} -at {0 1.2.3}
}
refuses "garbled ring -box is refused" "*-box must be a number of micrometres*" {
    tmc::guard_ring bad_ring -type p -box {0 0 5 5um} -net VSS
}
refuses "garbled ring -width is refused" "*-width must be a number of micrometres*" {
    tmc::guard_ring bad_ring -type p -box {0 0 5 5} -net VSS -width wide
}
refuses "negative ring -width is refused" "*ring width must be at least*" {
    tmc::guard_ring bad_ring -type p -box {0 0 5 5} -net VSS -width -0.29
}
refuses "garbled via stack -box is refused" "*-box must be a number of micrometres*" {
    tmc::via_stack bad_via -from li1 -to met1 -box {0 0 x 0.5}
}
refuses "via stack -box of negative size is refused" "*empty rectangle*" {
    tmc::via_stack bad_via -from li1 -to met1 -box {0 0 -1 0.5}
}

puts "test: empty names"
refuses "row with an empty cell name is refused" "*cell name is empty*" {
    tmc::row {} -form full -type n -w 0.42 -l 0.15 -pattern A -gates {A G} -sd {S D}
}
refuses "row with an empty gate net is refused" "*-gates holds an empty name*" {
    tmc::row bad_name -form full -type n -w 0.42 -l 0.15 -pattern A -gates {A {}} -sd {S D}
}
refuses "row with an empty diffusion net is refused" "*-sd holds an empty name*" {
    tmc::row bad_name -form full -type n -w 0.42 -l 0.15 -pattern A -gates {A G} -sd {S { }}
}
refuses "pair with an empty cell name is refused" "*cell name is empty*" {
    tmc::pair { } -form full -type n -w 1 -l 0.15 -gates {GA GB} -drains {DA DB} -source S -off VSS
}
foreach {option value} {-gates {{} GB} -drains {DA {}} -source {{}} -off {{}}} {
    set options [dict create -gates {GA GB} -drains {DA DB} -source S -off VSS $option $value]
    refuses "pair with an empty net in $option is refused" "*$option holds an empty name*" {
        tmc::pair bad_name -form full -type n -w 1 -l 0.15 {*}$options
    }
}
refuses "ring with an empty cell name is refused" "*cell name is empty*" {
    tmc::guard_ring {} -type p -box {0 0 5 5} -net VSS
}
refuses "ring with an empty -net is refused" "*-net is required*" {
    tmc::guard_ring bad_name -type p -box {0 0 5 5} -net { }
}
refuses "ring with an empty name in -net is refused" "*-net holds an empty name*" {
    tmc::guard_ring bad_name -type p -box {0 0 5 5} -net {{}}
}
refuses "via stack with an empty cell name is refused" "*cell name is empty*" {
    tmc::via_stack {} -from li1 -to met1 -box {0 0 1 0.5}
}

puts "test: wiring options naming nets the row lacks"
foreach {option value net} {-alike {{DI DIB}} DIB -shields VDD VDD -straps {D Q} Q -trim {DI Q} Q} {
    refuses "$option naming $net is refused" "*$option names $net, which is on no gate or diffusion*" {
        tmc::row bad_net -form full -type p -w 0.42 -l 0.35 -pattern A -gates {A DI} -sd {S D} -stubs own \
            $option $value
    }
}
refuses "pair -straps naming DX is refused" "*-straps names DX*" {
    tmc::pair bad_net -form full -type n -w 1 -l 0.15 -gates {GA GB} -drains {DA DB} -source S -off VSS \
        -straps {DA DX}
}

puts "test: mirror refusals and limits"
set mirror_options {-type n -w 0.42 -l 0.15 -ratio 2 -gate G -drains {G D} -source VSS}
foreach option {-gate -drains -source -ratio} {
    set options [dict create {*}$mirror_options $option {}]
    refuses "mirror without $option is refused" "*option $option is required*" {
        tmc::mirror bad_mirror {*}$options
    }
}
refuses "mirror of ratio 0 is refused" "*-ratio must be at least 1*" {
    tmc::mirror bad_mirror {*}$mirror_options -ratio 0
}
foreach ratio {two 1.5 -2 1e9 0x2} {
    refuses "mirror of ratio $ratio is refused" "*-ratio must be a whole number*" {
        tmc::mirror bad_mirror {*}$mirror_options -ratio $ratio
    }
}
refuses "mirror of 0 units is refused" "*-units must be at least 1*" {
    tmc::mirror bad_mirror {*}$mirror_options -units 0
}
foreach {ratio units} {1 1 3 3} {
    refuses "mirror 1:$ratio with -units $units is refused" "*cannot share one centroid*" {
        tmc::mirror bad_mirror {*}$mirror_options -ratio $ratio -units $units
    }
}
set result [draws "mirror 1:248 of 500 gates draws" lim_mirror_gates {
    tmc::mirror lim_mirror_gates {*}$mirror_options -ratio 248 -at {0 -40}
}]
check "mirror 1:248 has 2 + 496 fingers" [expr {
    [count_gates $result A] == 2 && [count_gates $result B] == 496}]
refuses "mirror 1:124 of 2 units, 502 gates, is refused" "*502 gates, above the library limit of 500*" {
    tmc::mirror bad_mirror {*}$mirror_options -ratio 124 -units 2
}
refuses "mirror of ratio 10^20 is refused" "*above the library limit of 500*" {
    tmc::mirror bad_mirror {*}$mirror_options -ratio 100000000000000000000
}
set result [draws "mirror W 100 um draws" lim_mirror_w {
    tmc::mirror lim_mirror_w {*}$mirror_options -w 100 -at {0 -200}
}]
check "mirror W 100 um gate is 0.15 x 100 um" [expr {[gate_size $result] eq {0.150 100.000}}] \
    [gate_size $result]
refuses "mirror W 100.005 um is refused" "*above the library limit of 100 um*" {
    tmc::mirror bad_mirror {*}$mirror_options -w 100.005
}
set result [draws "mirror L 20 um draws" lim_mirror_l {
    tmc::mirror lim_mirror_l {*}$mirror_options -type p -l 20 -source VDD -at {0 -300}
}]
check "mirror L 20 um gate is 20 x 0.42 um" [expr {[gate_size $result] eq {20.000 0.420}}] \
    [gate_size $result]
refuses "mirror L 20.005 um is refused" "*above the library limit of 20 um*" {
    tmc::mirror bad_mirror {*}$mirror_options -type p -l 20.005 -source VDD
}
refuses "mirror of garbled W is refused" "*-w must be a number of micrometres*" {
    tmc::mirror bad_mirror {*}$mirror_options -w 1,0
}
refuses "mirror with one drain is refused" "*-drains needs two nets*" {
    tmc::mirror bad_mirror {*}$mirror_options -drains G
}
refuses "mirror with its output on the source is refused" "*drain VSS is also the source*" {
    tmc::mirror bad_mirror {*}$mirror_options -drains {G VSS}
}
refuses "mirror with its gate on the output is refused" "*gate D is on the source, the off rail or the output*" {
    tmc::mirror bad_mirror {*}$mirror_options -gate D
}

puts "test: mirror patterns and centroids"
set y -400
foreach {ratio units pattern} {
    1 2 DBBAAAABBD
    2 1 DBBAABBD
    2 2 DBBAABBBBAABBD
    3 2 DBBBBAABBBBAABBBBD
    4 1 DBBBBAABBBBD
    1 4 DBBAABBAAAABBAABBD
    2 3 DBBBBAABBAABBAABBBBD
} {
    set cell lim_mirror_${ratio}_$units
    set result [tmc::mirror $cell {*}$mirror_options -ratio $ratio -units $units -at [list 0 $y]]
    set y [expr {$y - 5}]
    set a [centroid $result A]
    set b [centroid $result B]
    check "mirror 1:$ratio with -units $units draws $pattern" [expr {[dict get $result pattern] eq $pattern}] \
        "(got [dict get $result pattern])"
    check "mirror 1:$ratio with -units $units has A and B centred on one point" \
        [expr {abs($a - $b) < 1e-6}] "(A $a, B $b)"
    check "mirror 1:$ratio with -units $units has [expr {2 * $units}] + [expr {2 * $units * $ratio}] fingers" \
        [expr {[count_gates $result A] == 2 * $units && [count_gates $result B] == 2 * $units * $ratio}]
    load $cell -silent
    check "$cell has tmc_pattern $pattern" [expr {[property tmc_pattern] eq $pattern}]
    load tmc_limits -silent
}
set result [tmc::mirror lim_mirror_default {*}$mirror_options -ratio 3 -at [list 0 $y]]
check "an odd ratio takes 2 units by default" [expr {[dict get $result units] == 2}]

puts "test: unit array refusals and limits"
set array_options {-type n -w 0.42 -l 0.15 -map {ABBA BAAB} -gates {A GA B GB} -drains {A DA B DB}
    -source S -off VSS}
foreach {what map pattern} {
    "an empty map" {} "*-map has no rows*"
    "rows of unequal length" {ABBA BAA} "*unequal lengths*"
    "rows of no units" {{} {}} "*no units*"
    "a dummy letter" {ADDA DAAD} "*other than D*"
    "a small letter" {abba baab} "*other than D*"
    "a letter without nets" {ABCA BAAB} "*-gates has no net for letter C*"
} {
    refuses "array with $what is refused" $pattern {
        tmc::unit_array bad_array {*}$array_options -map $map
    }
}
refuses "array with a letter without a drain is refused" "*-drains has no net for letter B*" {
    tmc::unit_array bad_array {*}$array_options -drains {A DA}
}
refuses "array with an odd -gates list is refused" "*-gates needs letter and net pairs*" {
    tmc::unit_array bad_array {*}$array_options -gates {A GA B}
}
refuses "array naming a letter not in the map is refused" "*-gates names letter E*" {
    tmc::unit_array bad_array {*}$array_options -gates {A GA B GB E GE}
}
refuses "array with a drain on the source is refused" "*drain S of letter A is also the source*" {
    tmc::unit_array bad_array {*}$array_options -drains {A S B DB}
}
refuses "array without -off is refused" "*option -off is required*" {
    tmc::unit_array bad_array {*}$array_options -off {}
}
refuses "array with an empty cell name is refused" "*cell name is empty*" {
    tmc::unit_array { } {*}$array_options
}
cellname create taken_row2
refuses "array whose row cell exists is refused" "*cell taken_row2 exists already*" {
    tmc::unit_array taken {*}$array_options
}
set result [draws "array of 100 rows draws" lim_array_rows {
    tmc::unit_array lim_array_rows {*}$array_options -map [lrepeat 100 A] -gates {A G} -drains {A D} \
        -at {-100 0}
}]
check "array of 100 rows has 102 row cells" [expr {[llength [dict get $result rows]] == 102}]
refuses "array of 101 rows is refused" "*101 rows, above the library limit of 100*" {
    tmc::unit_array bad_array {*}$array_options -map [lrepeat 101 A] -gates {A G} -drains {A D}
}
set result [draws "array of 249 columns draws" lim_array_columns {
    tmc::unit_array lim_array_columns {*}$array_options -map [list [string repeat A 249]] \
        -gates {A G} -drains {A D} -at {0 -500}
}]
check "array of 249 columns has rows of 500 gates" [expr {
    [lsort -unique [lmap pattern [dict get $result patterns] {string length $pattern}]] eq {500}}]
refuses "array of 250 columns is refused" "*502 gates, above the library limit of 500*" {
    tmc::unit_array bad_array {*}$array_options -map [list [string repeat A 250]] -gates {A G} -drains {A D}
}
set result [draws "array W 100 um draws" lim_array_w {
    tmc::unit_array lim_array_w {*}$array_options -w 100 -at {-200 0}
}]
check "array W 100 um gate is 0.15 x 100 um" [expr {[gate_size $result] eq {0.150 100.000}}] \
    [gate_size $result]
refuses "array W 100.005 um is refused" "*above the library limit of 100 um*" {
    tmc::unit_array bad_array {*}$array_options -w 100.005
}
set result [draws "array L 20 um draws" lim_array_l {
    tmc::unit_array lim_array_l {*}$array_options -type p -l 20 -source VDD -off VDD -at {-200 -600}
}]
check "array L 20 um gate is 20 x 0.42 um" [expr {[gate_size $result] eq {20.000 0.420}}] \
    [gate_size $result]
refuses "array L 20.005 um is refused" "*above the library limit of 20 um*" {
    tmc::unit_array bad_array {*}$array_options -type p -l 20.005 -source VDD -off VDD
}
refuses "array of off-grid W is refused" "*grid*" {
    tmc::unit_array bad_array {*}$array_options -w 1.0003
}
refuses "array of garbled W is refused" "*-w must be a number of micrometres*" {
    tmc::unit_array bad_array {*}$array_options -w 1,0
}
refuses "array at 1e9 um is refused" "*-at of 1e9 um is beyond the library limit*" {
    tmc::unit_array bad_array {*}$array_options -at {1e9 0}
}

load tmc_demo -silent

puts "test: building the n pair in a p-tap ring"
set npair [tmc::pair demo_npair -form full -type n -w 1.0 -l 0.15 -gates {GA GB} -drains {DA DB} \
    -source S -off VSS -at {0 0}]
set nring [tmc::guard_ring demo_npair_ring -type p -around [dict get $npair bbox] -net VSS]
refuses "an existing cell name is refused" "*exists already*" {
    tmc::pair demo_npair -form full -type n -w 1 -l 0.15 -gates {GA GB} -drains {DA DB} -source S -off VSS
}
set terms [dict get $npair terms]
check "n pair names every net" [expr {[lsort [dict keys $terms]] eq [lsort {S DA DB VSS GA GB}]}] \
    [dict keys $terms]
check "n pair drain tracks have equal length" [expr {
    abs([length [lindex [dict get $terms DA] 0 1]] - [length [lindex [dict get $terms DB] 0 1]]) < 1e-6}]
check "n pair fills the ring's clear box" [inside [dict get $npair bbox] [dict get $nring clear]]
check "ring returns four metal 1 sides" [expr {[llength [dict get $nring ring]] == 4}]

puts "test: building the p pair in an n-tap ring"
set ppair [tmc::pair demo_ppair -form full -type p -w 0.84 -l 0.35 -gates {GA GB} -drains {DA DB} \
    -source S -off VDD -at {12 0}]
set pring [tmc::guard_ring demo_ppair_ring -type n -around [dict get $ppair bbox] -net VDD]
check "p pair fits the ring's clear box" [inside [dict get $ppair bbox] [dict get $pring clear]]

puts "test: building the split n pair in a p-tap ring"
set split [tmc::pair demo_nsplit -form full -type n -w 0.6 -l 0.2 -gates {GA GB} -drains {DA DB} \
    -source {SA SB} -off VSS -split 1 -at {0 10}]
set split_ring [tmc::guard_ring demo_nsplit_ring -type p -around [dict get $split bbox] -net VSS]
check "split pair names both sources" [expr {[dict exists $split terms SA] && [dict exists $split terms SB]}]

puts "test: building the p pair split unit by unit in an n-tap ring"
set unit [tmc::pair demo_punits -form full -type p -w 0.42 -l 0.35 -gates {GA GB} -drains {DA DB} \
    -source {SA SB} -off {SA SB} -split 2 -at {34 10}]
set unit_ring [tmc::guard_ring demo_punits_ring -type n -around [dict get $unit bbox] -net VDD]
check "unit split pair has four pieces" [expr {[llength [dict get $unit diff]] == 4}]
refuses "two off nets without -split are refused" "*two off nets*" {
    tmc::pair bad_off -form full -type n -w 1 -l 0.15 -gates {GA GB} -drains {DA DB} -source S -off {S VSS}
}

puts "test: building the cross-coupled n pair in a p-tap ring"
set latch [tmc::pair demo_nlatch -form full -type n -w 0.5 -l 0.15 -gates {OUTB OUT} -drains {OUT OUTB} \
    -source VSS -off VSS -at {12 10}]
set latch_ring [tmc::guard_ring demo_nlatch_ring -type p -around [dict get $latch bbox] -net VSS]
set straps [lmap net {OUT OUTB} {llength [lsearch -all -index 0 [dict get $latch terms $net] met3]}]
check "cross-coupled nets are strapped on metal 3" [expr {$straps eq {1 1}}] $straps

puts "test: building a broken p row in an n-tap ring"
set row [tmc::row demo_prow -form full -type p -w 0.6 -l 0.35 -pattern DPPD|DQQD \
    -gates {P PB Q QB D VDD} -sd {VDD VDD X VDD VDD VDD VDD Y VDD VDD} -at {22 10}]
set row_ring [tmc::guard_ring demo_prow_ring -type n -around [dict get $row bbox] -net VDD]
check "row tracks follow first use" [expr {
    [lmap item [dict get $row sd_tracks] {lindex $item 0}] eq {VDD X Y} &&
    [lmap item [dict get $row gate_tracks] {lindex $item 0}] eq {VDD PB QB}}]
check "row has two diffusion pieces" [expr {[llength [dict get $row diff]] == 2}]
set moved [tmc::translate $row 1 -2]
lassign [dict get $row bbox] x0 y0
check "translate moves every rectangle" [expr {
    [dict get $moved bbox] eq [list [format %.3f [expr {$x0 + 1}]] [format %.3f [expr {$y0 - 2}]] \
        [format %.3f [expr {[lindex [dict get $row bbox] 2] + 1}]] \
        [format %.3f [expr {[lindex [dict get $row bbox] 3] - 2}]]] &&
    [lindex [dict get $moved terms X] 0 1 1] == [lindex [dict get $row terms X] 0 1 1] - 2}]

puts "test: building a p strip with short wires in an n-tap ring"
set strip_sd [concat VDD {VDD NX X NX} {VDD NXB XB NXB} {VDD NXB XB NXB} {VDD NX X NX} VDD VDD]
set strip [tmc::row demo_pstrip -form full -type p -w 0.42 -l 0.35 -pattern DPQQPRSSRRSSRPQQPD \
    -gates {D VDD P DI Q XB R DIB S X} -sd $strip_sd -gatetracks {VDD DI DIB VDD X XB VDD} \
    -sdtracks {VDD NX NXB VDD XB X VDD} -straps {X VDD XB} -stubs own \
    -alike {{DI DIB} {NX NXB} {X XB}} -shields VDD -trim {X XB} -at {0 20}]
set strip_ring [tmc::guard_ring demo_pstrip_ring -type n -around [dict get $strip bbox] -net VDD]
set full [length [lindex [dict get $strip terms DI] 0 1]]
foreach net {X XB} {
    set $net [lmap side {gate_tracks sd_tracks} {
        length [lindex [lsearch -inline -index 0 [dict get $strip $side] $net] 1]
    }]
}
check "trimmed tracks end at their own contacts, X and XB with one total length" [expr {
    [lindex $X 0] < $full - 1 && [lindex $XB 1] < $full - 1 &&
    abs([tcl::mathop::+ {*}$X] - [tcl::mathop::+ {*}$XB]) < 1e-6}] "(X $X, XB $XB)"
set strap [lindex [lsearch -inline -index 0 [dict get $strip terms VDD] met3] 1]
set outer [lindex [lsearch -all -inline -index 0 [dict get $strip sd_tracks] VDD] end 1]
check "the VDD strap reaches the outer shield track" [expr {[lindex $strap 1] < [lindex $outer 1]}]
refuses "an unknown -stubs value is refused" "*-stubs must be*" {
    tmc::row bad_stubs -form full -type p -w 0.42 -l 0.35 -pattern A -gates {A G} -sd {S D} -stubs some
}
refuses "a -trim net on no terminal is refused" "*-trim names*" {
    tmc::row bad_trim -form full -type p -w 0.42 -l 0.35 -pattern A -gates {A G} -sd {S D} -trim {Q}
}

puts "test: building the n mirror in a p-tap ring"
set nmirror [tmc::mirror demo_nmirror -type n -w 1.0 -l 0.5 -ratio 2 -gate IREF -drains {IREF IOUT} \
    -source VSS -at {0 32}]
set nmirror_ring [tmc::guard_ring demo_nmirror_ring -type p -around [dict get $nmirror bbox] -net VSS]
check "mirror result has bbox, terms, use, cell and origin" \
    [expr {[has_keys $nmirror {bbox terms use cell origin}] eq ""}] [has_keys $nmirror {bbox terms use cell origin}]
check "mirror names every net" [expr {[lsort [dict keys [dict get $nmirror terms]]] eq {IOUT IREF VSS}}] \
    [dict keys [dict get $nmirror terms]]
check "mirror joins its gate to the reference drain on metal 3" \
    [expr {[llength [lsearch -all -index 0 [dict get $nmirror terms IREF] met3]] == 1}]
lassign [list [centroid $nmirror A] [centroid $nmirror B]] a b
check "mirror gates of A and B share one centroid" [expr {abs($a - $b) < 1e-6}] "(A $a, B $b)"
set open_gate [tmc::mirror demo_open_mirror -type n -w 1.0 -l 0.5 -ratio 2 -gate G \
    -drains {DREF IOUT} -source VSS -at {0 38}]
check "mirror with a reference drain of its own leaves the gate unstrapped" \
    [expr {[lsearch -index 0 [dict get $open_gate terms G] met3] < 0}]

puts "test: building the p mirror in an n-tap ring"
set pmirror [tmc::mirror demo_pmirror -type p -w 0.84 -l 0.5 -ratio 3 -units 2 -gate G \
    -drains {G OUT} -source VDD -at {10 32}]
set pmirror_ring [tmc::guard_ring demo_pmirror_ring -type n -around [dict get $pmirror bbox] -net VDD]
lassign [list [centroid $pmirror A] [centroid $pmirror B]] a b
check "p mirror 1:3 gates of A and B share one centroid" [expr {abs($a - $b) < 1e-6}] "(A $a, B $b)"

puts "test: building the n unit array in a p-tap ring"
set narray [tmc::unit_array demo_narray -type n -w 0.84 -l 0.15 -map {ABBA BAAB} \
    -gates {A GA B GB} -drains {A DA B DB} -source S -off VSS -at {30 32}]
set narray_ring [tmc::guard_ring demo_narray_ring -type p -around [dict get $narray bbox] -net VSS]
set keys {bbox terms use cell origin rows patterns map gates sd_tracks gate_tracks}
check "array result has [join $keys {, }]" [expr {[has_keys $narray $keys] eq ""}] [has_keys $narray $keys]
check "array rows are the dummy rows and the map" [expr {[dict get $narray patterns] eq
    {DDDDDDDDDD DAABBBBAAD DBBAAAABBD DDDDDDDDDD}}] [dict get $narray patterns]
foreach axis {0 1} name {x y} {
    lassign [list [centroid $narray A $axis] [centroid $narray B $axis]] a b
    check "array centroids of A and B coincide in $name" [expr {abs($a - $b) < 1e-6}] "(A $a, B $b)"
}
check "array joins each net on one metal 3 column" [expr {[columns $narray] eq {1 1 1 1 1 1}}] \
    [columns $narray]
set offsets {}
foreach index {0 1 2 3} {
    set xs [lmap item [lrange [dict get $narray gates] [expr {$index * 10}] [expr {$index * 10 + 9}]] {
        lindex $item 1 0
    }]
    lappend offsets [expr {$xs eq [lmap item [lrange [dict get $narray gates] 0 9] {lindex $item 1 0}]}]
}
check "array gates of every row line up" [expr {$offsets eq {1 1 1 1}}] $offsets
check "array fits the ring's clear box" [inside [dict get $narray bbox] [dict get $narray_ring clear]]

puts "test: building a p unit array with a diode letter in an n-tap ring"
set parray [tmc::unit_array demo_parray -type p -w 0.6 -l 0.35 -map {ABA BCB ABA} \
    -gates {A GA B GB C GC} -drains {A DA B DB C GC} -source VDD -off VDD -at {40 32}]
set parray_ring [tmc::guard_ring demo_parray_ring -type n -around [dict get $parray bbox] -net VDD]
check "p array joins each net on one metal 3 column" [expr {[columns $parray] eq {1 1 1 1 1 1}}] \
    [columns $parray]
check "p array keeps metal 3 of different nets 0.3 um apart" [expr {[m3_clashes $parray] eq ""}] \
    [m3_clashes $parray]
foreach axis {0 1} name {x y} {
    lassign [list [centroid $parray A $axis] [centroid $parray B $axis] [centroid $parray C $axis]] a b c
    check "p array centroids of A, B and C coincide in $name" \
        [expr {abs($a - $b) < 1e-6 && abs($a - $c) < 1e-6}] "(A $a, B $b, C $c)"
}

puts "test: building a narrow unit array whose columns pass the row ends"
set thin [tmc::unit_array demo_thin -type n -w 0.42 -l 0.15 -map {A B} -gates {A GA B GB} \
    -drains {A DA B DB} -source S -off VSS -at {55 32}]
set thin_ring [tmc::guard_ring demo_thin_ring -type p -around [dict get $thin bbox] -net VSS]
set diff [lindex [dict get $thin diff] 0 1]
set outside 0
dict for {net terms} [dict get $thin terms] {
    set rect [lindex [lsearch -inline -index 0 $terms met3] 1]
    if {[lindex $rect 0] < [lindex $diff 0] || [lindex $rect 2] > [lindex $diff 2]} {
        incr outside
    }
}
check "narrow array places columns past the strip and keeps them in its bbox" [expr {
    $outside > 0 && [inside [lindex [lsearch -inline -index 0 [dict get $thin terms GA] met3] 1] \
        [dict get $thin bbox]]}] "($outside columns outside)"
check "narrow array keeps metal 3 of different nets 0.3 um apart" [expr {[m3_clashes $thin] eq ""}] \
    [m3_clashes $thin]

puts "test: building via stacks"
set stack [tmc::via_stack . -from li1 -to met3 -box {24 0 24.6 0.8}]
check "stack li1 to met3 holds 4 mcon, 4 via1, 2 via2" \
    [expr {[dict get $stack cuts] eq {mcon 4 v1 4 v2 2}}] [dict get $stack cuts]
set stack [tmc::via_stack demo_via -from met1 -to met2 -box {26 0 26.32 0.3}]
check "smallest via1 stack holds one cut" [expr {[dict get $stack cuts] eq {v1 1}}] [dict get $stack cuts]
set stack [tmc::via_stack . -from met2 -to met3 -box {30 0 30.4 0.28}]
check "via2 stack on a 0.28 um track notes its short met3" \
    [expr {[dict get $stack below_area] eq {met3}}] [dict get $stack below_area]

# Widen the short met3 the way a joining wire would
box 29.98um -0.025um 30.42um 0.6um
paint m3
refuses "a stack too small for a cut is refused" "*holds no*" {
    tmc::via_stack . -from met2 -to met3 -box {28 0 28.3 0.3}
}

foreach result [list $npair $nring $ppair $pring $split $split_ring $unit $unit_ring \
        $latch $latch_ring $row $row_ring $strip $strip_ring $nmirror $nmirror_ring \
        $pmirror $pmirror_ring $narray $narray_ring $parray $parray_ring $thin $thin_ring] {
    report_size $result
}

cellname create tmc_compact
load tmc_compact -silent

puts "test: compact rows"
set level_pitch [expr {[tmc::rule mcon_size] + 2 * [tmc::rule m1_over_mcon_one] + [tmc::rule m1_space]}]
set plain [tmc::row cmp_plain -type n -w 0.6 -l 0.15 -pattern ABAB -gates {A G B H} -sd {S D S D S}]
check "the compact form is the default" [expr {[dict get $plain form] eq "compact"}] [dict get $plain form]
check "compact row result has sd_bars, gate_bars and contacts" \
    [expr {[has_keys $plain {sd_bars gate_bars contacts}] eq ""}] [has_keys $plain {sd_bars gate_bars contacts}]
set counts [lmap {side net} {sd S sd D gate G gate H} {bar_count $plain $side $net}]
check "compact row has one bar for each net and side" [expr {$counts eq {1 1 1 1}}] $counts
check "every bar spans from its net's first contact to its last" \
    [expr {[stretched $plain] eq "" && [uncovered $plain] eq ""}] \
    "(stretched: [stretched $plain], uncovered: [uncovered $plain])"
set faults {}
foreach {side net} {sd S sd D gate G gate H} {
    set bar [tmc::bar $plain $side $net]
    if {![same_rect [tmc::term $plain $net] $bar]} {
        lappend faults $net
    }
}
check "every bar is the metal 1 terminal of its net" [expr {$faults eq ""}] $faults
lassign [list [tmc::bar $plain sd S] [tmc::bar $plain sd D]] s d
check "overlapping diffusion bars take levels one pitch apart" \
    [expr {abs([lindex $s 3] - [lindex $d 3] - $level_pitch) < 1e-6}] "(S $s, D $d)"
set labels [cell_labels cmp_plain]
check "every bar of the row is labelled with its net" [expr {[lsort $labels] eq {D G H S}}] $labels

puts "test: compact pairs"
set pair [tmc::pair cmp_pair -type n -w 1.0 -l 0.15 -gates {GA GB} -drains {DA DB} -source S -off VSS \
    -at {0 5}]
check "a plain pair stretches the inner drain and gate to the outer ones" \
    [expr {[lsort [stretched $pair]] eq {{gate GB} {sd DB}}}] [stretched $pair]
foreach {side a b} {sd DA DB gate GA GB} {
    lassign [list [tmc::bar $pair $side $a] [tmc::bar $pair $side $b]] bar_a bar_b
    check "$a and $b bars have one extent" [expr {
        abs([lindex $bar_a 0] - [lindex $bar_b 0]) < 1e-6 && abs([lindex $bar_a 2] - [lindex $bar_b 2]) < 1e-6}] \
        "($a $bar_a, $b $bar_b)"
}
check "a plain pair leaves one pad on each dummy gate" [expr {[bar_count $pair gate VSS] == 2}] \
    [dict get $pair gate_bars]
set latch [tmc::pair cmp_latch -type n -w 0.5 -l 0.15 -gates {XB X} -drains {X XB} -source S -off VSS \
    -at {0 10}]
check "a cross-coupled compact pair has no stretched bars" [expr {[stretched $latch] eq ""}] [stretched $latch]
set split [tmc::pair cmp_split -type n -w 0.5 -l 0.15 -gates {XB X} -drains {X XB} -source {P Q} \
    -off VSS -split 2 -at {0 15}]
check "a split cross-coupled compact pair has no stretched bars" [expr {[stretched $split] eq ""}] \
    [stretched $split]
set counts [lmap net {P Q X XB} {bar_count $split sd $net}]
check "a split pair has a source bar on each piece and one bar on each drain" \
    [expr {$counts eq {2 2 1 1}}] $counts
set labels [cell_labels cmp_split]
set bars [concat [dict get $split sd_bars] [dict get $split gate_bars]]
check "every bar of the split pair is labelled with its net" [expr {
    [lsort $labels] eq [lsort [lmap item $bars {lindex $item 0}]]}] "(labels $labels)"

puts "test: compact pads, segments and groups"
set pads [tmc::row cmp_pads -type n -w 0.6 -l 0.15 -pattern DADAD -gates {A G D VSS} \
    -sd {S D S D S D} -pads {VSS S} -at {0 20}]
lassign [list [bar_count $pads gate VSS] [llength [side_contacts $pads VSS gate]] \
    [bar_count $pads sd S] [llength [side_contacts $pads S sd]]] vss_pads vss_contacts s_pads s_contacts
check "-pads gives each of the 3 contacts of VSS and of S a pad of its own" [expr {
    $vss_pads == 3 && $vss_contacts == 3 && $s_pads == 3 && $s_contacts == 3 && [stretched $pads] eq ""}] \
    "(VSS $vss_pads pads on $vss_contacts contacts, S $s_pads on $s_contacts, stretched [stretched $pads])"
check "a net left out of -pads keeps one bar" [expr {[bar_count $pads sd D] == 1}]
set labels [cell_labels cmp_pads]
check "every pad is labelled with its net" [expr {[lsort $labels] eq {D G S S S VSS VSS VSS}}] $labels
set pieces [tmc::row cmp_pieces -type n -w 0.6 -l 0.15 -pattern AA|AA|AA -gates {A G} \
    -sd {S D S S D S S D S} -segments S -at {0 25}]
set spans {}
foreach item [lsearch -all -inline -index 0 [dict get $pieces sd_bars] S] {
    lassign [lindex $item 1] bx0 - bx1
    set count 0
    foreach piece [dict get $pieces diff] {
        lassign [lindex $piece 1] px0 - px1
        if {$bx0 < $px1 && $bx1 > $px0} {
            incr count
        }
    }
    lappend spans $count
}
check "-segments gives S a bar on each of the 3 pieces" [expr {$spans eq {1 1 1}}] "(pieces under each bar: $spans)"
check "a net left out of -segments keeps one bar over all pieces" [expr {
    [bar_count $pieces sd D] == 1 && [uncovered $pieces] eq ""}] [uncovered $pieces]

foreach {sd wide narrow y} {{X S Y S X} X Y 45 {Y S X S Y} Y X 50} {
    set group [tmc::row cmp_alike_$wide -type n -w 0.6 -l 0.15 -pattern ABBA -gates {A G B H} -sd $sd \
        -alike {{X Y}} -at [list 10 $y]]
    lassign [list [tmc::bar $group sd $wide] [tmc::bar $group sd $narrow]] wide_bar narrow_bar
    check "-alike {{X Y}} stretches the narrower $narrow to the wider $wide" [expr {
        abs([lindex $wide_bar 0] - [lindex $narrow_bar 0]) < 1e-6 &&
        abs([lindex $wide_bar 2] - [lindex $narrow_bar 2]) < 1e-6 &&
        [lsort [stretched $group]] eq [list [list sd $narrow]]}] "($wide $wide_bar, $narrow $narrow_bar)"
}

puts "test: compact levels"
set base [tmc::row cmp_base -type n -w 0.6 -l 0.15 -pattern A -gates {A G} -sd {S D} -at {0 30}]
set low [tmc::row cmp_low -type n -w 0.6 -l 0.15 -pattern A -gates {A G} -sd {S D} \
    -sdlevels {D 2} -gatelevels {G 3} -at {0 35}]
set drop [expr {[from_strip $base sd D 3] - [from_strip $low sd D 3]}]
check "-sdlevels {D 2} puts D two pitches below the top level" \
    [expr {abs($drop - 2 * $level_pitch) < 1e-6}] "(dropped $drop um)"
set rise [expr {[from_strip $low gate G 1] - [from_strip $base gate G 1]}]
check "-gatelevels {G 3} puts G three pitches above the lowest level" \
    [expr {abs($rise - 3 * $level_pitch) < 1e-6}] "(raised $rise um)"
check "a level moves only its own net" [expr {abs([from_strip $base sd S 3] - [from_strip $low sd S 3]) < 1e-6}]
draws "-gatelevels {G 20} draws" cmp_top_level {
    tmc::row cmp_top_level -type n -w 0.6 -l 0.15 -pattern A -gates {A G} -sd {S D} -gatelevels {G 20} -at {0 40}
}

puts "test: short contact columns"
# Pairs of a diffusion bar and the local interconnect of another net's column
# that overlap
proc column_crossings {result} {
    set top [lindex [dict get $result diff] 0 1 3]
    set found {}
    foreach bar [dict get $result sd_bars] {
        lassign $bar net rect
        lassign $rect bx0 by0 bx1 by1
        foreach contact [dict get $result contacts] {
            lassign $contact other crect
            lassign $crect cx0 cy0 cx1 cy1
            if {$cy0 >= $top - 1e-6} {
                continue
            }
            if {$other ne $net && $cx0 < $bx1 && $bx0 < $cx1 && $cy0 < $by1 && $by0 < $cy1} {
                lappend found $net/$other
            }
        }
    }
    return $found
}
set options {-type n -w 0.84 -l 0.15 -pattern ABAB -gates {A G B H} -sd {S D S D S}}
set full_columns [tmc::row cmp_full_columns {*}$options -at {0 60}]
set short_columns [tmc::row cmp_short_columns {*}$options -columns short -at {0 65}]
check "with full columns a bar crosses the column of another net" \
    [expr {[column_crossings $full_columns] ne ""}] [column_crossings $full_columns]
check "with -columns short no diffusion bar crosses the column of another net" \
    [expr {[column_crossings $short_columns] eq ""}] [column_crossings $short_columns]
set counts [lmap net {S D} {llength [side_contacts $short_columns $net sd]}]
check "-columns short keeps one contact on each of the 3 S and 2 D diffusions" \
    [expr {$counts eq {3 2}}] $counts
set faults {}
foreach item [lsearch -all -inline -regexp -index 0 [dict get $short_columns contacts] {^[SD]$}] {
    lassign $item net rect
    set bar [tmc::bar $short_columns sd $net]
    if {[lindex $rect 1] >= [lindex $bar 3] || [lindex $rect 3] <= [lindex $bar 1]} {
        lappend faults $net
    }
}
check "each short column reaches its own bar" [expr {$faults eq ""}] $faults
lassign [tmc::bar $full_columns sd D] fx0 fy0 fx1 fy1
set moved [list $fx0 [expr {$fy0 + 5}] $fx1 [expr {$fy1 + 5}]]
check "-columns short keeps the bars of the full columns" [same_rect [tmc::bar $short_columns sd D] $moved] \
    "(short [tmc::bar $short_columns sd D], full moved $moved)"

puts "test: gates below the strip and joined nets"
set joined [tmc::pair cmp_joined -type n -w 0.8 -l 0.15 -gates {XB X} -drains {X XB} -source {P Q} \
    -off VSS -split 2 -sdtracks {P Q} -below XB -join {X XB} -columns short -at {0 70}]
lassign [lindex [dict get $joined diff] 0 1] - strip_y0 - strip_y1
set counts [lmap {side net} {sd X sd XB gate X gate XB} {bar_count $joined $side $net}]
check "-join {X XB} gives each of X and XB one bar on its gate side and none on the diffusion side" \
    [expr {$counts eq {0 0 1 1}}] $counts
set x_bar [tmc::bar $joined gate X]
set xb_bar [tmc::bar $joined gate XB]
check "-below XB puts the XB bar below the strip and leaves X above it" \
    [expr {[lindex $xb_bar 3] < $strip_y0 && [lindex $x_bar 1] > $strip_y1}] "(X $x_bar, XB $xb_bar)"
set faults {}
foreach net {X XB} bar [list $x_bar $xb_bar] {
    set count 0
    foreach item [lsearch -all -inline -index 0 [dict get $joined contacts] $net] {
        lassign [lindex $item 1] cx0 cy0 cx1 cy1
        incr count
        if {$cx0 < [lindex $bar 0] - 1e-6 || $cx1 > [lindex $bar 2] + 1e-6
                || $cy1 < [lindex $bar 1] - 1e-6 || $cy0 > [lindex $bar 3] + 1e-6} {
            lappend faults "$net [lindex $item 1]"
        }
    }
    if {$count != 4} {
        lappend faults "$net has $count contacts, 2 gate contacts and 2 drains expected"
    }
}
check "each joined bar reaches the 2 gate contacts and the 2 drain columns of its net" [expr {$faults eq ""}] $faults
lassign [list [lindex $x_bar 0] [lindex $x_bar 2] [lindex $xb_bar 0] [lindex $xb_bar 2]] x0 x1 xb0 xb1
check "the X and XB bars of the split pair have one extent" \
    [expr {abs($x0 - $xb0) < 0.5 && abs($x1 - $xb1) < 0.5}] "(X $x0 to $x1, XB $xb0 to $xb1)"
refuses "-below naming a diffusion net is refused" "*-below names P, which is on no gate*" {
    tmc::pair bad_below -type n -w 0.8 -l 0.15 -gates {XB X} -drains {X XB} -source {P Q} -off VSS -split 2 \
        -below P
}
refuses "-join naming a net on gates only is refused" "*-join names G, which is not on both a gate and a diffusion*" {
    tmc::row bad_join -type n -w 0.6 -l 0.15 -pattern A -gates {A G} -sd {S D} -join G
}
refuses "-join past a neighbouring gate contact is refused" "*-join takes the diffusion of X*closer than the local interconnect space*" {
    tmc::row bad_join -type p -w 0.42 -l 0.35 -pattern RAB -gates {R SAE A XB B X} -sd {X VDD X XB} \
        -below XB -join {X XB}
}
refuses "-below with a diffusion bar under the strip is refused" "*-below needs every diffusion bar over the strip*" {
    tmc::row bad_below -type n -w 0.42 -l 0.15 -pattern ABAB -gates {A G B H} -sd {S D E F S} -below H
}
foreach {option value} {-below G -join S} {
    refuses "$option in the full form is refused" "*$option does not apply to the full form*" {
        tmc::row bad_option -type n -w 0.6 -l 0.15 -pattern A -gates {A G} -sd {S D} -form full $option $value
    }
}

puts "test: diffusion bars counted from the bottom"
set mirrored [tmc::pair cmp_mirrored -type n -w 1.0 -l 0.15 -gates {GA GB} -drains {DA DB} -source S -off VSS \
    -below GB -sdbottom DB -columns short -at {0 80}]
lassign [lindex [dict get $mirrored diff] 0 1] - strip_y0 - strip_y1
set middle [expr {($strip_y0 + $strip_y1) / 2}]
set faults {}
foreach {side a b} {sd DA DB gate GA GB} {
    lassign [tmc::bar $mirrored $side $a] ax0 ay0 ax1 ay1
    lassign [tmc::bar $mirrored $side $b] bx0 by0 bx1 by1
    if {abs($ax0 - $bx0) > 1e-6 || abs($ax1 - $bx1) > 1e-6} {
        lappend faults "$a and $b differ in extent"
    }
    if {abs(($ay1 - $middle) - ($middle - $by0)) > 1e-6 || abs(($ay0 - $middle) - ($middle - $by1)) > 1e-6} {
        lappend faults "$b is not the mirror of $a about the middle of the strip"
    }
}
check "-below GB -sdbottom DB draws GB and DB as mirror images of GA and DA, with one extent each" \
    [expr {$faults eq ""}] $faults
set drop [expr {[lindex [tmc::bar $mirrored sd DA] 3] - [lindex [tmc::bar $mirrored sd S] 3]}]
check "the source S keeps its level counted from the top, one pitch under DA" \
    [expr {abs($drop - $level_pitch) < 1e-6}] "(S [tmc::bar $mirrored sd S], $drop um under DA)"
refuses "-sdbottom naming a gate net is refused" "*-sdbottom names GA, which is on no diffusion*" {
    tmc::pair bad_bottom -type n -w 1.0 -l 0.15 -gates {GA GB} -drains {DA DB} -source S -off VSS -sdbottom GA
}
refuses "-sdbottom naming a joined net is refused" "*-sdbottom names X, which -join also names*" {
    tmc::pair bad_bottom -type n -w 0.8 -l 0.15 -gates {XB X} -drains {X XB} -source {P Q} -off VSS -split 2 \
        -below XB -join {X XB} -sdbottom X
}
refuses "a bar from the bottom that meets a bar from the top is refused" "*comes within the metal 1 space of the bar of D*" {
    tmc::row bad_bottom -type n -w 0.42 -l 0.15 -pattern AB -gates {A G B H} -sd {S D S} -sdbottom D
}
refuses "-sdbottom in the full form is refused" "*-sdbottom does not apply to the full form*" {
    tmc::row bad_option -type n -w 0.6 -l 0.15 -pattern A -gates {A G} -sd {S D} -form full -sdbottom D
}

puts "test: compact refusals"
set row_options {-type n -w 0.6 -l 0.15 -pattern A -gates {A G} -sd {S D}}
refuses "row of -form half is refused" "*-form must be compact or full, got half*" {
    tmc::row bad_form {*}$row_options -form half
}
refuses "pair of -form half is refused" "*-form must be compact or full, got half*" {
    tmc::pair bad_form -form half -type n -w 1 -l 0.15 -gates {GA GB} -drains {DA DB} -source S -off VSS
}
foreach {option value} {-straps S -shields S -trim S} {
    refuses "$option in the compact form is refused" "*$option does not apply to the compact form*" {
        tmc::row bad_option {*}$row_options $option $value
    }
}
refuses "-stubs own in the compact form is refused" "*-stubs does not apply to the compact form*" {
    tmc::row bad_option {*}$row_options -stubs own
}
refuses "-columns half is refused" "*-columns must be full or short, got half*" {
    tmc::row bad_option {*}$row_options -columns half
}
foreach {option value} {-pads S -segments S -sdlevels {S 1} -gatelevels {G 1} -columns short} {
    refuses "$option in the full form is refused" "*$option does not apply to the full form*" {
        tmc::row bad_option {*}$row_options -form full $option $value
    }
}
foreach {option value} {-sdlevels {NOPE 1} -gatelevels {NOPE 1} -pads NOPE -segments NOPE} {
    refuses "$option naming NOPE is refused" "*$option names NOPE, which is on no gate or diffusion*" {
        tmc::row bad_net {*}$row_options $option $value
    }
}
foreach level {x 1.5 -1 21 {}} {
    refuses "-sdlevels level {$level} is refused" "*-sdlevels gives D the level {$level}, not a whole number*" {
        tmc::row bad_level {*}$row_options -sdlevels [list D $level]
    }
}
refuses "-gatelevels level 21 is refused" "*-gatelevels gives G the level {21}, not a whole number up to 20*" {
    tmc::row bad_level {*}$row_options -gatelevels {G 21}
}
refuses "-sdlevels without a level is refused" "*-sdlevels needs pairs of a net and a level*" {
    tmc::row bad_level {*}$row_options -sdlevels D
}

cellname create tmc_routes
load tmc_routes -silent

puts "test: finding bars and terminals"
set found {cell found sd_bars {{N {5 0 6 1}} {M {0 0 1 1}} {N {1 0 2 1}}} gate_bars {}
    terms {N {{met1 {0 0 1 1}} {met2 {2 0 3 1}} {met1 {4 0 5 1}}}}}
set reversed [dict replace $found sd_bars [lreverse [dict get $found sd_bars]]]
foreach {what result} [list "listed right to left" $found "listed left to right" $reversed] {
    set picked [lmap index {0 1 end} {tmc::bar $result sd N $index}]
    check "bars $what come back left to right" [expr {$picked eq {{1 0 2 1} {5 0 6 1} {5 0 6 1}}}] $picked
}
foreach index {2 -1} {
    refuses "bar $index of two is refused" "*found has no sd bar $index on N*" {
        tmc::bar $found sd N $index
    }
}
refuses "a bar of a net without one is refused" "*found has no gate bar 0 on N*" {
    tmc::bar $found gate N
}
set picked [list [tmc::term $found N] [tmc::term $found N met1 1] [tmc::term $found N met2]]
check "term picks by layer and index" [expr {$picked eq {{0 0 1 1} {4 0 5 1} {2 0 3 1}}}] $picked
refuses "a terminal on a missing layer is refused" "*found has no met3 terminal 0 on N*" {
    tmc::term $found N met3
}
refuses "a terminal past the last is refused" "*found has no met1 terminal 2 on N*" {
    tmc::term $found N met1 2
}
refuses "a terminal of a missing net is refused" "*NOPE*" {
    tmc::term $found NOPE
}
set picked [list [tmc::bar $split sd P 0] [tmc::bar $split sd P end]]
check "the first P bar of the split pair is on its left piece and the last on its right" [expr {
    [lindex $picked 0 2] < [lindex [dict get $split bbox] 0] + 3 &&
    [lindex $picked 1 0] > [lindex [dict get $split bbox] 2] - 3}] $picked
check "centre and spans of a rectangle" [expr {[tmc::centre {1 2 1.29 3}] eq {1.145 2.500} &&
    abs([tmc::span_x {1 2 1.29 3}] - 0.29) < 1e-6 && abs([tmc::span_y {1 2 1.29 3}] - 1) < 1e-6}]

puts "test: wires"
set bottom {met1 {0 0 2 0.29}}
set top {met1 {1 2 3 2.29}}
set wire [tmc::riser met2 2 $bottom $top]
check "a riser at the shared edge runs from one terminal's middle to the other's" \
    [same_rect $wire {1.930 0.075 2.070 2.215}] $wire
check "a riser lands on both terminals through via1" [expr {
    "via1" in [paint_at 2 0.145] && "via1" in [paint_at 2 2.145]}] "([paint_at 2 0.145], [paint_at 2 2.145])"
refuses_paint "a riser just left of the upper terminal is refused" "*riser at x = 0.995 misses*{1 2 3 2.29}*" {
    tmc::riser met2 0.995 $bottom $top
}
refuses_paint "a riser just right of the lower terminal is refused" "*riser at x = 2.005 misses*{0 0 2 0.29}*" {
    tmc::riser met2 2.005 $bottom $top
}
refuses_paint "a runner beside a terminal is refused" "*runner at y = 0.295 misses*" {
    tmc::runner met2 0.295 $bottom {met1 {4 0 5 1}}
}
set wire [tmc::line met2 0 5 1 5]
check "a line grows its ends by half a width" [same_rect $wire {-0.070 4.930 1.070 5.070}] $wire
refuses_paint "a line 5 nm off the axis is refused" "*not along one axis*" {
    tmc::line met2 0 0 1 0.005
}
set strap [tmc::reach met1 {0 8 1 8.29} 2.5]
check "reach stretches a terminal to x" [same_rect $strap {0.000 8.000 2.500 8.290}] $strap

puts "test: moving primitives"
set moved [tmc::row rt_moved -type n -w 0.6 -l 0.15 -pattern AB -gates {A G B H} -sd {S D S} -at {0 12}]
set before [tmc::bar $moved sd D]
set moved [tmc::shift $moved 1.005 -2]
check "shift moves the instance with the dict" [same_rect [instance_box [dict get $moved use]] \
    [dict get $moved bbox]] "(instance [instance_box [dict get $moved use]], dict [dict get $moved bbox])"
check "shift moves the bars" [same_rect [tmc::bar $moved sd D] [list [expr {[lindex $before 0] + 1.005}] \
    [expr {[lindex $before 1] - 2}] [expr {[lindex $before 2] + 1.005}] [expr {[lindex $before 3] - 2}]]] \
    [tmc::bar $moved sd D]
set moved [tmc::place $moved 20 15]
lassign [dict get $moved bbox] x0 y0 x1
check "place centres the box on x with its bottom on y" \
    [expr {abs(($x0 + $x1) / 2.0 - 20) < 0.0026 && abs($y0 - 15) < 1e-6}] [dict get $moved bbox]
check "place moves the instance with the dict" [same_rect [instance_box [dict get $moved use]] \
    [dict get $moved bbox]] "(instance [instance_box [dict get $moved use]], dict [dict get $moved bbox])"
set before [tmc::bar $moved sd D]
set turned [tmc::turn_over $moved]
check "turn_over keeps every rectangle in order" [expr {[disordered $turned] eq ""}] [disordered $turned]
check "turn_over keeps the box" [expr {[same_rect [dict get $turned bbox] [dict get $moved bbox]] &&
    [same_rect [instance_box [dict get $turned use]] [dict get $moved bbox]]}]
set after [tmc::bar $turned sd D]
lassign [dict get $moved bbox] - y0 - y1
check "turn_over mirrors the bars about the middle of the box" [expr {
    abs([lindex $after 1] - ($y0 + $y1 - [lindex $before 3])) < 1e-6}] "(before $before, after $after)"
flatten rt_turned
load rt_turned -silent
# Probe beside the bar's contact, where Magic shows bare metal 1
lassign [tmc::centre $after] x_new
lassign [tmc::centre $before] x_old
set y_new [expr {[lindex $after 1] + 0.03}]
set y_old [expr {[lindex $before 1] + 0.03}]
check "the turned instance has the D bar where the dict says" [expr {
    "metal1" in [paint_at $x_new $y_new] && "metal1" ni [paint_at $x_old $y_old]}] \
    "(new [paint_at $x_new $y_new], old [paint_at $x_old $y_old])"
load tmc_routes -silent

puts "test: via stacks at a point"
foreach {from to cuts y} {li1 met3 {viali via1 via2} 20 met1 met4 {via1 via2 via3} 25} {
    set stack [tmc::via 40 $y $from $to]
    set outside {}
    foreach item [dict get $stack layers] {
        lassign [lindex $item 1] x0 y0 x1 y1
        if {!($x0 < 40 && $x1 > 40 && $y0 < $y && $y1 > $y)} {
            lappend outside [lindex $item 0]
        }
    }
    set layers [lmap item [dict get $stack layers] {lindex $item 0}]
    check "via $from to $to lists layers $layers, each over the point" [expr {$outside eq ""}] $outside
    set painted [paint_at 40 $y]
    set missing [lmap cut $cuts {if {$cut in $painted} continue; set cut}]
    check "via $from to $to paints [join $cuts {, }] at the point" [expr {$missing eq ""}] \
        "(painted $painted)"
}
set stack [tmc::via 45 20 met1 met2 1]
lassign [dict get $stack bbox] x0 y0 x1 y1
check "a turned via stands upright" [expr {$y1 - $y0 > $x1 - $x0}] [dict get $stack bbox]
refuses_paint "a via from met2 down to met1 is refused" "*-to a higher metal*" {
    tmc::via 0 0 met2 met1
}

puts "test: ties to a ring"
set tie_ring [tmc::guard_ring rt_ring -type p -box {50 0 60 10} -net VSS]
lassign [lindex [dict get $tie_ring ring] 2 1] rx0
set strap [tmc::tie $tie_ring {53 4 53.29 4.29} left]
check "a tie to the left side runs from the ring's outer edge to the terminal" \
    [same_rect $strap [list $rx0 4.000 53.290 4.290]] $strap
lassign [lindex [dict get $tie_ring ring] 1 1] - - - ry1
set strap [tmc::tie $tie_ring {55 6 55.29 6.29} top]
check "a tie to the top side runs from the terminal to the ring's outer edge" \
    [same_rect $strap [list 55.000 6.000 55.290 $ry1]] $strap
lassign [lindex [dict get $tie_ring ring] 1 1] - ry0
set strap [tmc::tie $tie_ring {55 12 55.29 12.29} top]
check "a tie from above the ring to its top side runs from the side's inner edge to the terminal" \
    [same_rect $strap [list 55.000 $ry0 55.290 12.290]] $strap
lassign [lindex [dict get $tie_ring ring] 2 1] - - rx1
set strap [tmc::tie $tie_ring {47 4 47.29 4.29} left]
check "a tie from the left of the ring to its left side runs from the terminal to the side's inner edge" \
    [same_rect $strap [list 47.000 4.000 $rx1 4.290]] $strap
refuses_paint "tying the dummies of a row with one pad on the off net is refused" "*has 1 pads on VSS*" {
    tmc::tie_dummies $tie_ring [dict create cell lone gate_bars {{VSS {50 1 50.29 1.29}}}] VSS
}
refuses_paint "a tie to a side named middle is refused" "*middle*" {
    tmc::tie $tie_ring {53 4 53.29 4.29} middle
}

puts "test: cell properties"
set expected {
    demo_npair tmc_pattern DAABBBBAAD
    demo_ppair tmc_pattern DAABBBBAAD
    demo_nsplit tmc_pattern DAAD|DBBBBD|DAAD
    demo_punits tmc_pattern DAAD|EBBE|EBBE|DAAD
    demo_nlatch tmc_pattern DAABBBBAAD
    demo_npair_ring tmc_ring {ptap VSS}
    demo_ppair_ring tmc_ring {ntap VDD}
    demo_nsplit_ring tmc_ring {ptap VSS}
    demo_punits_ring tmc_ring {ntap VDD}
    demo_nlatch_ring tmc_ring {ptap VSS}
    demo_prow tmc_pattern DPPD|DQQD
    demo_prow_ring tmc_ring {ntap VDD}
    demo_pstrip tmc_pattern DPQQPRSSRRSSRPQQPD
    demo_pstrip_ring tmc_ring {ntap VDD}
    demo_nmirror tmc_pattern DBBAABBD
    demo_nmirror_ring tmc_ring {ptap VSS}
    demo_open_mirror tmc_pattern DBBAABBD
    demo_pmirror tmc_pattern DBBBBAABBBBAABBBBD
    demo_pmirror_ring tmc_ring {ntap VDD}
    demo_narray tmc_map {ABBA BAAB}
    demo_narray_top tmc_pattern DDDDDDDDDD
    demo_narray_row1 tmc_pattern DAABBBBAAD
    demo_narray_row2 tmc_pattern DBBAAAABBD
    demo_narray_bottom tmc_pattern DDDDDDDDDD
    demo_narray_ring tmc_ring {ptap VSS}
    demo_parray tmc_map {ABA BCB ABA}
    demo_parray_top tmc_pattern DDDDDDDD
    demo_parray_row1 tmc_pattern DAABBAAD
    demo_parray_row2 tmc_pattern DBBCCBBD
    demo_parray_row3 tmc_pattern DAABBAAD
    demo_parray_bottom tmc_pattern DDDDDDDD
    demo_parray_ring tmc_ring {ntap VDD}
    demo_thin_top tmc_pattern DDDD
    demo_thin_row1 tmc_pattern DAAD
    demo_thin_row2 tmc_pattern DBBD
    demo_thin_bottom tmc_pattern DDDD
    demo_thin tmc_map {A B}
    demo_thin_ring tmc_ring {ptap VSS}
}
set cells [list tmc_demo demo_via]
foreach {cell key value} $expected {
    lappend cells $cell
    load $cell -silent
    set found [property $key]
    check "$cell has $key {$value}" [expr {$found eq $value}] "(got {$found})"
}

puts "test: saving"
cd $out
writeall force {*}$cells
load tmc_demo -silent
gds write tmc_demo.gds
foreach {cell key value} $expected {
    set handle [open $cell.mag]
    set text [read $handle]
    close $handle
    check "$cell.mag keeps $key" [expr {[string first "string $key $value" $text] >= 0}]
}
check "GDS written" [file exists tmc_demo.gds]


puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
