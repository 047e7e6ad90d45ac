# N pair whose left dummy has its inner diffusion on the A drain

source [file join [file dirname [info script]] .. layout_common.tcl]

case::begin [info script]
case::pair -sd {S DA DA S DB S DB S DA S S}
case::ring p VSS
case::save
