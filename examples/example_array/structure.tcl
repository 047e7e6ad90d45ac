# Rows and rings of example_array

# Rows of units, map rows ABBA and BAAB, between two rows of dummies
row example_array_units_row1 -pattern DAABBBBAAD -gates {D VSS A GA B GB} \
    -sd {S S DA S DB S DB S DA S S} -dummies D
row example_array_units_row2 -pattern DBBAAAABBD -gates {D VSS A GA B GB} \
    -sd {S S DB S DA S DA S DB S S} -dummies D
row example_array_units_bottom -pattern DDDDDDDDDD -gates {D VSS} \
    -sd {VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS} -dummies D
row example_array_units_top -pattern DDDDDDDDDD -gates {D VSS} \
    -sd {VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS} -dummies D

ring example_array_ring -tap ptap -net VSS -encloses {
    example_array_units_bottom example_array_units_row1 example_array_units_row2 example_array_units_top
}
