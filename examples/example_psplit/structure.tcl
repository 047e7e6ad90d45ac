# Rows and rings of example_psplit

row example_psplit_row -pattern DAAD|EBBE|EBBE|DAAD -gates {D SA E SB A GA B GB} \
    -sd {SA SA DA SA SA  SB SB DB SB SB  SB SB DB SB SB  SA SA DA SA SA} -dummies {D E}

ring example_psplit_ring -tap ntap -net VDD -encloses example_psplit_row
