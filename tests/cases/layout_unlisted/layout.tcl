# Clean n pair in a p-tap ring beside a single device that is not listed

source [file join [file dirname [info script]] .. layout_common.tcl]

case::begin [info script]
case::pair
case::ring p VSS
tmc::row lc_extra -form full -type n -w 0.42 -l 0.15 -pattern A -gates {A G} -sd {S D} -at {0 -4}
case::save
