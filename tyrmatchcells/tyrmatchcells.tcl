# tyrmatchcells package

namespace eval tmc {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {rules geometry row full compact ring via mirror array route} {
    source [file join $tmc::home $part.tcl]
}

package provide tyrmatchcells 0.1
