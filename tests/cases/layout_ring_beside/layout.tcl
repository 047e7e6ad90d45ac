# Clean n pair beside its p-tap ring

source [file join [file dirname [info script]] .. layout_common.tcl]

case::begin [info script]
case::pair
tmc::guard_ring lc_ring -type p -box {0 -6 6 -1} -net VSS
case::save
