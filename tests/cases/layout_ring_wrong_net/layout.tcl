# Clean n pair in a p-tap ring on VDD where VSS is listed

source [file join [file dirname [info script]] .. layout_common.tcl]

case::begin [info script]
case::pair
case::ring p VDD
case::save
