# Clean p pair split unit by unit in an n-tap ring

source [file join [file dirname [info script]] .. layout_common.tcl]

case::begin [info script]
case::pair -type p -w 0.42 -l 0.35 -pattern DAAD|EBBE|EBBE|DAAD \
    -gates {D SA E SB A GA B GB} -sd {SA SA DA SA SA SB SB DB SB SB SB SB DB SB SB SA SA DA SA SA}
case::ring n VDD
case::save
