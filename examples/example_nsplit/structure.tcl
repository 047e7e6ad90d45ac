# Rows and rings of example_nsplit

row example_nsplit_row -pattern DAAD|DBBBBD|DAAD -gates {D VSS A GA B GB} \
    -sd {SA SA DA SA SA  SB SB DB SB DB SB SB  SA SA DA SA SA} -dummies D

ring example_nsplit_ring -tap ptap -net VSS -encloses example_nsplit_row
