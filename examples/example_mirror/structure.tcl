# Rows and rings of example_mirror

row example_mirror_row -pattern DBBAABBD -gates {D VSS A IREF B IREF} \
    -sd {VSS VSS IOUT VSS IREF VSS IOUT VSS VSS} -dummies D

ring example_mirror_ring -tap ptap -net VSS -encloses example_mirror_row
