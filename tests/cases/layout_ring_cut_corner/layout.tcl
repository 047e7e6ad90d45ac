# Clean n pair in a p-tap ring cut at its upper right corner

source [file join [file dirname [info script]] .. layout_common.tcl]

case::begin [info script]
case::pair
case::ring p VSS
case::cut corner
case::save
