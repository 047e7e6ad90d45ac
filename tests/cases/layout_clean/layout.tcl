# Clean n pair in a p-tap ring

source [file join [file dirname [info script]] .. layout_common.tcl]

case::begin [info script]
case::pair
case::ring p VSS
case::save
