# Rows and rings of example_npair

row example_npair_row -pattern DAABBBBAAD -gates {D VSS A GA B GB} \
    -sd {S S DA S DB S DB S DA S S} -dummies D

ring example_npair_ring -tap ptap -net VSS -encloses example_npair_row
