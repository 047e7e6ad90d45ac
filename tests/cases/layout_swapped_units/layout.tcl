# N pair with its outer units swapped, D BB AA BB AA D

source [file join [file dirname [info script]] .. layout_common.tcl]

case::begin [info script]
case::pair -pattern DBBAABBAAD -sd {S S DB S DA S DB S DA S S}
case::ring p VSS
case::save
