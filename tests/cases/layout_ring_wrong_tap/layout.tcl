# Clean n pair in an n-tap ring where a p-tap ring is listed

source [file join [file dirname [info script]] .. layout_common.tcl]

case::begin [info script]
case::pair
case::ring n VSS
case::save
