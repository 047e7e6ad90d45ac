# Rows and rings of the case

row lc_pair -pattern DAABBBBAAD -gates {D VSS A GA B GB} \
    -sd {S S DA S DB S DB S DA S S} -dummies D

ring lc_ring -tap ptap -net VSS -encloses lc_pair

row lc_other -pattern A -gates {A G} -sd {S D}

ring lc_other_ring -tap ntap -net VDD -encloses lc_other
