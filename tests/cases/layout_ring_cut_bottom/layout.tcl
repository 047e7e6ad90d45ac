# Clean n pair in a p-tap ring cut on its bottom side

source [file join [file dirname [info script]] .. layout_common.tcl]

case::begin [info script]
case::pair
case::ring p VSS
case::cut bottom
case::save
