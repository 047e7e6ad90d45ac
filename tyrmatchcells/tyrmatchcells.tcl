# tyrmatchcells package

namespace eval tmc {
    variable home [file dirname [file normalize [info script]]]
}

foreach part {rules geometry row ring via mirror array} {
    source [file join $tmc::home $part.tcl]
}

package provide tyrmatchcells 0.1
