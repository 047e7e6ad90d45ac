# Rows and rings of the case

row lc_pair -pattern DAABBBBAAD -gates {D VSS A GA B GB} \
    -sd {S S DA S DB S DB S DA S S} -dummies D

ring lc_ring -tap ptap -net VSS -encloses lc_pair
