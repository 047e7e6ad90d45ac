# Rows and rings of example_mirrored_pair

row example_mirrored_pair_row -pattern DAABBBBAAD -gates {D VSS A GA B GB} \
    -sd {S S DA S DB S DB S DA S S} -dummies D

ring example_mirrored_pair_ring -tap ptap -net VSS -encloses example_mirrored_pair_row
