# Rows and rings of example_nlatch

row example_nlatch_row -pattern DAABBBBAAD -gates {D VSS A OUTB B OUT} \
    -sd {VSS VSS OUT VSS OUTB VSS OUTB VSS OUT VSS VSS} -dummies D

ring example_nlatch_ring -tap ptap -net VSS -encloses example_nlatch_row
