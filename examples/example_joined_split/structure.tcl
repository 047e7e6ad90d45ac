# Rows and rings of example_joined_split

row example_joined_split_row -pattern DAAD|DBBD|DBBD|DAAD -gates {D VSS A XB B X} \
    -sd {P P X P P  Q Q XB Q Q  Q Q XB Q Q  P P X P P} -dummies D

ring example_joined_split_ring -tap ptap -net VSS -encloses example_joined_split_row
