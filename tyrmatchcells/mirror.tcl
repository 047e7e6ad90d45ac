# Current mirrors

namespace eval tmc {}

# Read a count that must be a whole number, without octal or float forms
proc tmc::Count {option value} {
    if {![regexp {^[0-9]+$} $value]} {
        error "tmc: $option must be a whole number, got {$value}"
    }
    set count [string trimleft $value 0]
    return [expr {$count eq "" ? 0 : $count}]
}

# Order the units of a 1:ratio mirror, one letter a unit, as a palindrome
# The A units are spread evenly over each half, and an odd total puts one A in
# the middle, so both devices have their centroid at the middle of the row.
proc tmc::MirrorUnits {ratio units} {
    set total [expr {$units * (1 + $ratio)}]
    set half [expr {$total / 2}]
    set spread [expr {$units / 2}]
    set side [lrepeat $half B]
    for {set k 0} {$k < $spread} {incr k} {
        lset side [expr {(2 * $k + 1) * $half / (2 * $spread)}] A
    }
    set side [join $side ""]
    set middle [expr {$total % 2 ? "A" : ""}]
    return $side$middle[string reverse $side]
}

# Smallest unit count that centres a ratio
proc tmc::MirrorDefaultUnits {ratio} {
    expr {$ratio % 2 ? 2 : 1}
}

# Interdigitated 1:N mirror of two-finger units between end dummies
proc tmc::mirror {name args} {
    set o [tmc::Options $args {
        -type n -w {} -l {} -ratio {} -units {} -gate {} -drains {} -source {} -off {}
        -gatetracks {} -sdtracks {} -straps {} -stubs full -alike {} -shields {} -trim {} -at {0 0}
    } {-w -l -ratio -gate -drains -source} {-gate -drains -source -off -gatetracks -sdtracks
        -straps -alike -shields -trim}]

    # Check the ratio and the unit count before any pattern is built
    set ratio [tmc::Count -ratio [dict get $o -ratio]]
    if {$ratio < 1} {
        error "tmc: -ratio must be at least 1, got [dict get $o -ratio]"
    }
    set units [dict get $o -units]
    set units [expr {$units eq "" ? [tmc::MirrorDefaultUnits $ratio] : [tmc::Count -units $units]}]
    if {$units < 1} {
        error "tmc: -units must be at least 1, got [dict get $o -units]"
    }
    if {$units % 2 && $ratio % 2} {
        error "tmc: with -units $units the devices of a 1:$ratio mirror cannot share one centroid;\
            give an even -units or an even -ratio"
    }
    set gate_count [expr {2 * $units * (1 + $ratio) + 2}]
    if {$gate_count > [tmc::limit max_gates]} {
        error "tmc: a 1:$ratio mirror with -units $units has $gate_count gates, above the library\
            limit of [tmc::limit max_gates]"
    }

    # Check the nets
    set gate [dict get $o -gate]
    set source [dict get $o -source]
    set off [dict get $o -off]
    if {$off eq ""} {
        set off $source
    }
    if {[llength $gate] != 1 || [llength $source] != 1 || [llength $off] != 1} {
        error "tmc: -gate, -source and -off each take one net"
    }
    if {[llength [dict get $o -drains]] != 2} {
        error "tmc: -drains needs two nets, the reference drain and the output"
    }
    lassign [dict get $o -drains] reference output
    if {$reference eq $output} {
        error "tmc: the reference drain and the output must be on different nets"
    }
    foreach net [list $reference $output] {
        if {$net in [list $source $off]} {
            error "tmc: drain $net is also the source or the off rail"
        }
    }
    if {$gate in [list $source $off $output]} {
        error "tmc: gate $gate is on the source, the off rail or the output"
    }

    # Build the pattern and the diffusion nets
    set order [tmc::MirrorUnits $ratio $units]
    set pattern D
    set sd [list $source $source]
    foreach letter [split $order {}] {
        append pattern $letter$letter
        lappend sd [expr {$letter eq "A" ? $reference : $output}] $source
    }
    append pattern D
    lappend sd $source

    set gate_tracks [dict get $o -gatetracks]
    if {$gate_tracks eq ""} {
        set gate_tracks [tmc::Unique [list $off $gate]]
    }
    set sd_tracks [dict get $o -sdtracks]
    if {$sd_tracks eq ""} {
        set sd_tracks [list $source $reference $output]
    }
    set result [tmc::row $name -form full -type [dict get $o -type] -w [dict get $o -w] -l [dict get $o -l] \
        -pattern $pattern -gates [list A $gate B $gate D $off] -sd $sd \
        -gatetracks $gate_tracks -sdtracks $sd_tracks -straps [dict get $o -straps] \
        -stubs [dict get $o -stubs] -alike [dict get $o -alike] -shields [dict get $o -shields] \
        -trim [dict get $o -trim] -at [dict get $o -at]]
    dict set result ratio $ratio
    dict set result units $units
    return $result
}
