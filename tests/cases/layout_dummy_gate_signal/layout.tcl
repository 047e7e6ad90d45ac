# N pair whose left dummy has its gate on the A gate net

source [file join [file dirname [info script]] .. layout_common.tcl]

case::begin [info script]
case::pair -pattern EAABBBBAAD -gates {D VSS E GA A GA B GB}
case::ring p VSS
case::save
