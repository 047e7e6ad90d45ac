# Clean n pair in a p-tap ring, with a row and a ring listed that are not drawn

source [file join [file dirname [info script]] .. layout_common.tcl]

case::begin [info script]
case::pair
case::ring p VSS
case::save
