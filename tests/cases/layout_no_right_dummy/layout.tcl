# N pair without its right dummy

source [file join [file dirname [info script]] .. layout_common.tcl]

case::begin [info script]
case::pair -pattern DAABBBBAA -sd {S S DA S DB S DB S DA S}
case::ring p VSS
case::save
