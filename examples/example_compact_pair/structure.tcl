# Rows and rings of example_compact_pair

row example_compact_pair_row -pattern DAABBBBAAD -gates {D VSS A GA B GB} \
    -sd {S S DA S DB S DB S DA S S} -dummies D

ring example_compact_pair_ring -tap ptap -net VSS -encloses example_compact_pair_row
