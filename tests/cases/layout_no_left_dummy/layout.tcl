# N pair without its left dummy

source [file join [file dirname [info script]] .. layout_common.tcl]

case::begin [info script]
case::pair -pattern AABBBBAAD -sd {S DA S DB S DB S DA S S}
case::ring p VSS
case::save
