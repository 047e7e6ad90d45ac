# Rows and rings of example_via

row example_via_row -pattern A -gates {A G} -sd {VSS D}

ring example_via_ring -tap ptap -net VSS -encloses example_via_row
