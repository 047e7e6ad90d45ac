# Via stacks lifting a transistor's drain and gate to metal 3

source [file join [pwd] examples example.tcl]

example::begin example_via
set row [tmc::row example_via_row -form full -type n -w 0.84 -l 0.15 -pattern A -gates {A G} -sd {VSS D} \
    -at {0 0}]
set ring [tmc::guard_ring example_via_ring -type p -around [dict get $row bbox] -net VSS]
example::tie $row sd VSS $ring

# Stack via2 on the drain and gate tracks and label metal 3 over each stack
# The metal 3 of a stack on a 0.28 um track is under the area rule, so the
# label rectangle is drawn 0.6 um high.
set index 0
foreach {side net} {sd D gate G} {
    set track [lindex [lsearch -inline -index 0 [dict get $row ${side}_tracks] $net] 1]
    set stack [tmc::via_stack . -from met2 -to met3 -box $track]
    lassign [lindex [lsearch -inline -index 0 [dict get $stack layers] met3] 1] x0 y0 x1 y1
    set middle [expr {($y0 + $y1) / 2}]
    example::rect m3 [list $x0 [format %.3f [expr {$middle - 0.3}]] $x1 [format %.3f [expr {$middle + 0.3}]]]
    label $net c m3
    port make [incr index]
}
example::pin $ring VSS met1 [incr index]

example::save example_via
