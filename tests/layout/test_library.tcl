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
    tmc::pair bad_p -type p -w 1 -l 0.15 -gates {GA GB} -drains {DA DB} -source S -off VDD
}
refuses "nfet_01v8_lvt below 0.42 um is refused" "*below 0.42*" {
    tmc::pair bad_n -type n -w 0.3 -l 0.15 -gates {GA GB} -drains {DA DB} -source S -off VSS
}
refuses "off-grid size is refused" "*grid*" {
    tmc::pair bad_grid -type n -w 1.0003 -l 0.15 -gates {GA GB} -drains {DA DB} -source S -off VSS
}
refuses "two sources without -split are refused" "*-split 1*" {
    tmc::pair bad_source -type n -w 1 -l 0.15 -gates {GA GB} -drains {DA DB} -source {SA SB} -off VSS
}
refuses "unknown option is refused" "*unknown option*" {
    tmc::guard_ring bad_ring -type p -box {0 0 5 5} -net VSS -colour red
}

# Draw the accepted cases into a cell of their own, away from the demo
cellname create tmc_limits
load tmc_limits -silent

puts "test: sizes at the kit's limits"
refuses "pfet L 0.345 um is refused" "*L >= 0.35*" {
    tmc::row bad_p_l -type p -w 0.42 -l 0.345 -pattern A -gates {A G} -sd {S D}
}
set result [draws "pfet L 0.35 um draws" lim_p_l {
    tmc::row lim_p_l -type p -w 0.42 -l 0.35 -pattern A -gates {A G} -sd {S D}
}]
check "pfet L 0.35 um gate is 0.35 x 0.42 um" [expr {[gate_size $result] eq {0.350 0.420}}] [gate_size $result]
refuses "pfet W 0.415 um is refused" "*below 0.42*" {
    tmc::row bad_p_w -type p -w 0.415 -l 0.35 -pattern A -gates {A G} -sd {S D}
}
set result [draws "pfet W 0.42 um draws" lim_p_w {
    tmc::pair lim_p_w -type p -w 0.42 -l 0.35 -gates {GA GB} -drains {DA DB} -source S -off VDD
}]
check "pfet W 0.42 um gate is 0.35 x 0.42 um" [expr {[gate_size $result] eq {0.350 0.420}}] [gate_size $result]
refuses "nfet L 0.145 um is refused" "*below 0.15*" {
    tmc::row bad_n_l -type n -w 0.42 -l 0.145 -pattern A -gates {A G} -sd {S D}
}
refuses "nfet W 0.415 um is refused" "*below 0.42*" {
    tmc::row bad_n_w -type n -w 0.415 -l 0.15 -pattern A -gates {A G} -sd {S D}
}
set result [draws "nfet W 0.42 um, L 0.15 um draws" lim_n {
    tmc::row lim_n -type n -w 0.42 -l 0.15 -pattern A -gates {A G} -sd {S D}
}]
check "nfet gate is 0.15 x 0.42 um" [expr {[gate_size $result] eq {0.150 0.420}}] [gate_size $result]

puts "test: device types and splits"
refuses "row of type nokit is refused" "*-type must be n or p*" {
    tmc::row bad_type -type nokit -w 0.42 -l 0.15 -pattern A -gates {A G} -sd {S D}
}
refuses "pair of type nokit is refused" "*-type must be n or p*" {
    tmc::pair bad_type -type nokit -w 1 -l 0.15 -gates {GA GB} -drains {DA DB} -source S -off VSS
}
refuses "ring of type nokit is refused" "*-type must be p*or n*" {
    tmc::guard_ring bad_type -type nokit -box {0 0 5 5} -net VSS
}
foreach split {3 one} {
    refuses "-split $split is refused" "*-split must be 0, 1 or 2*" {
        tmc::pair bad_split -type n -w 1 -l 0.15 -gates {GA GB} -drains {DA DB} -source {SA SB} \
            -off VSS -split $split
    }
}

puts "test: library limits"
set result [draws "W 100 um draws" lim_w {
    tmc::row lim_w -type n -w 100 -l 0.15 -pattern A -gates {A G} -sd {S D}
}]
check "W 100 um gate is 0.15 x 100 um" [expr {[gate_size $result] eq {0.150 100.000}}] [gate_size $result]
refuses "W 100.005 um is refused" "*above the library limit of 100 um*" {
    tmc::row bad_w -type n -w 100.005 -l 0.15 -pattern A -gates {A G} -sd {S D}
}
refuses "W 1e9 um is refused" "*above the library limit of 100 um*" {
    tmc::row bad_w -type n -w 1e9 -l 0.15 -pattern A -gates {A G} -sd {S D}
}
set result [draws "L 20 um draws" lim_l {
    tmc::row lim_l -type p -w 0.42 -l 20 -pattern A -gates {A G} -sd {S D}
}]
check "L 20 um gate is 20 x 0.42 um" [expr {[gate_size $result] eq {20.000 0.420}}] [gate_size $result]
refuses "L 20.005 um is refused" "*above the library limit of 20 um*" {
    tmc::row bad_l -type p -w 0.42 -l 20.005 -pattern A -gates {A G} -sd {S D}
}

# Alternate the diffusions of a long row between two nets
proc long_row {name count} {
    set sd [lrepeat [expr {$count + 1}] S]
    for {set i 1} {$i <= $count} {incr i 2} {
        lset sd $i D
    }
    tmc::row $name -type n -w 0.42 -l 0.15 -pattern [string repeat A $count] -gates {A G} -sd $sd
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
    tmc::row lim_far -type n -w 0.42 -l 0.15 -pattern A -gates {A G} -sd {S D} -at {100000 -100000}
}
refuses "row at 100000.005 um is refused" "*-at of 100000.005 um is beyond the library limit*" {
    tmc::row bad_far -type n -w 0.42 -l 0.15 -pattern A -gates {A G} -sd {S D} -at {100000.005 0}
}
refuses "row at 1e9 um is refused" "*-at of 1e9 um is beyond the library limit*" {
    tmc::row bad_far -type n -w 0.42 -l 0.15 -pattern A -gates {A G} -sd {S D} -at {1e9 0}
}

puts "test: negative and garbled sizes"
refuses "negative W is refused" "*W = -1 um is below 0.42*" {
    tmc::row bad_w -type n -w -1 -l 0.15 -pattern A -gates {A G} -sd {S D}
}
refuses "garbled W is refused" "*-w must be a number of micrometres, got {1,0}*" {
    tmc::row bad_w -type n -w 1,0 -l 0.15 -pattern A -gates {A G} -sd {S D}
}
refuses "L of NaN is refused" "*-l must be a number of micrometres*" {
    tmc::row bad_l -type n -w 1 -l NaN -pattern A -gates {A G} -sd {S D}
}
refuses "garbled -at is refused" "*-at must be a number of micrometres*" {
    tmc::row bad_at -type n -w 1 -l 0.15 -pattern A -gates {A G} -sd {S D} -at {0 1.2.3}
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
    tmc::row {} -type n -w 0.42 -l 0.15 -pattern A -gates {A G} -sd {S D}
}
refuses "row with an empty gate net is refused" "*-gates holds an empty name*" {
    tmc::row bad_name -type n -w 0.42 -l 0.15 -pattern A -gates {A {}} -sd {S D}
}
refuses "row with an empty diffusion net is refused" "*-sd holds an empty name*" {
    tmc::row bad_name -type n -w 0.42 -l 0.15 -pattern A -gates {A G} -sd {S { }}
}
refuses "pair with an empty cell name is refused" "*cell name is empty*" {
    tmc::pair { } -type n -w 1 -l 0.15 -gates {GA GB} -drains {DA DB} -source S -off VSS
}
foreach {option value} {-gates {{} GB} -drains {DA {}} -source {{}} -off {{}}} {
    set options [dict create -gates {GA GB} -drains {DA DB} -source S -off VSS $option $value]
    refuses "pair with an empty net in $option is refused" "*$option holds an empty name*" {
        tmc::pair bad_name -type n -w 1 -l 0.15 {*}$options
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
        tmc::row bad_net -type p -w 0.42 -l 0.35 -pattern A -gates {A DI} -sd {S D} -stubs own \
            $option $value
    }
}
refuses "pair -straps naming DX is refused" "*-straps names DX*" {
    tmc::pair bad_net -type n -w 1 -l 0.15 -gates {GA GB} -drains {DA DB} -source S -off VSS \
        -straps {DA DX}
}

load tmc_demo -silent

puts "test: building the n pair in a p-tap ring"
set npair [tmc::pair demo_npair -type n -w 1.0 -l 0.15 -gates {GA GB} -drains {DA DB} \
    -source S -off VSS -at {0 0}]
set nring [tmc::guard_ring demo_npair_ring -type p -around [dict get $npair bbox] -net VSS]
refuses "an existing cell name is refused" "*exists already*" {
    tmc::pair demo_npair -type n -w 1 -l 0.15 -gates {GA GB} -drains {DA DB} -source S -off VSS
}
set terms [dict get $npair terms]
check "n pair names every net" [expr {[lsort [dict keys $terms]] eq [lsort {S DA DB VSS GA GB}]}] \
    [dict keys $terms]
check "n pair drain tracks have equal length" [expr {
    abs([length [lindex [dict get $terms DA] 0 1]] - [length [lindex [dict get $terms DB] 0 1]]) < 1e-6}]
check "n pair fills the ring's clear box" [inside [dict get $npair bbox] [dict get $nring clear]]
check "ring returns four metal 1 sides" [expr {[llength [dict get $nring ring]] == 4}]

puts "test: building the p pair in an n-tap ring"
set ppair [tmc::pair demo_ppair -type p -w 0.84 -l 0.35 -gates {GA GB} -drains {DA DB} \
    -source S -off VDD -at {12 0}]
set pring [tmc::guard_ring demo_ppair_ring -type n -around [dict get $ppair bbox] -net VDD]
check "p pair fits the ring's clear box" [inside [dict get $ppair bbox] [dict get $pring clear]]

puts "test: building the split n pair in a p-tap ring"
set split [tmc::pair demo_nsplit -type n -w 0.6 -l 0.2 -gates {GA GB} -drains {DA DB} \
    -source {SA SB} -off VSS -split 1 -at {0 10}]
set split_ring [tmc::guard_ring demo_nsplit_ring -type p -around [dict get $split bbox] -net VSS]
check "split pair names both sources" [expr {[dict exists $split terms SA] && [dict exists $split terms SB]}]

puts "test: building the p pair split unit by unit in an n-tap ring"
set unit [tmc::pair demo_punits -type p -w 0.42 -l 0.35 -gates {GA GB} -drains {DA DB} \
    -source {SA SB} -off {SA SB} -split 2 -at {34 10}]
set unit_ring [tmc::guard_ring demo_punits_ring -type n -around [dict get $unit bbox] -net VDD]
check "unit split pair has four pieces" [expr {[llength [dict get $unit diff]] == 4}]
refuses "two off nets without -split are refused" "*two off nets*" {
    tmc::pair bad_off -type n -w 1 -l 0.15 -gates {GA GB} -drains {DA DB} -source S -off {S VSS}
}

puts "test: building the cross-coupled n pair in a p-tap ring"
set latch [tmc::pair demo_nlatch -type n -w 0.5 -l 0.15 -gates {OUTB OUT} -drains {OUT OUTB} \
    -source VSS -off VSS -at {12 10}]
set latch_ring [tmc::guard_ring demo_nlatch_ring -type p -around [dict get $latch bbox] -net VSS]
set straps [lmap net {OUT OUTB} {llength [lsearch -all -index 0 [dict get $latch terms $net] met3]}]
check "cross-coupled nets are strapped on metal 3" [expr {$straps eq {1 1}}] $straps

puts "test: building a broken p row in an n-tap ring"
set row [tmc::row demo_prow -type p -w 0.6 -l 0.35 -pattern DPPD|DQQD \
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
set strip [tmc::row demo_pstrip -type p -w 0.42 -l 0.35 -pattern DPQQPRSSRRSSRPQQPD \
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
    tmc::row bad_stubs -type p -w 0.42 -l 0.35 -pattern A -gates {A G} -sd {S D} -stubs some
}
refuses "a -trim net on no terminal is refused" "*-trim names*" {
    tmc::row bad_trim -type p -w 0.42 -l 0.35 -pattern A -gates {A G} -sd {S D} -trim {Q}
}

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
        $latch $latch_ring $row $row_ring $strip $strip_ring] {
    report_size $result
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
