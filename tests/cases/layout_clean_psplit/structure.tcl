# Rows and rings of the case

row lc_pair -pattern DAAD|EBBE|EBBE|DAAD -gates {D SA E SB A GA B GB} \
    -sd {SA SA DA SA SA  SB SB DB SB SB  SB SB DB SB SB  SA SA DA SA SA} -dummies {D E}

ring lc_ring -tap ntap -net VDD -encloses lc_pair
