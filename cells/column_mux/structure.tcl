# Rows and rings of column_mux

# Pass devices of each column and type, BL device A and BLB device B
row cm_n0 -pattern DAAD|EBBE|EBBE|DAAD -gates {A SEL_B B SEL_B D BL0 E BLB0} \
    -sd {BL0 BL0 BL BL0 BL0  BLB0 BLB0 BLB BLB0 BLB0  BLB0 BLB0 BLB BLB0 BLB0  BL0 BL0 BL BL0 BL0} \
    -dummies {D E}
row cm_n1 -pattern DAAD|EBBE|EBBE|DAAD -gates {A SEL B SEL D BL1 E BLB1} \
    -sd {BL1 BL1 BL BL1 BL1  BLB1 BLB1 BLB BLB1 BLB1  BLB1 BLB1 BLB BLB1 BLB1  BL1 BL1 BL BL1 BL1} \
    -dummies {D E}
row cm_p0 -pattern DAAD|EBBE|EBBE|DAAD -gates {A SEL B SEL D BL0 E BLB0} \
    -sd {BL0 BL0 BL BL0 BL0  BLB0 BLB0 BLB BLB0 BLB0  BLB0 BLB0 BLB BLB0 BLB0  BL0 BL0 BL BL0 BL0} \
    -dummies {D E}
row cm_p1 -pattern DAAD|EBBE|EBBE|DAAD -gates {A SEL_B B SEL_B D BL1 E BLB1} \
    -sd {BL1 BL1 BL BL1 BL1  BLB1 BLB1 BLB BLB1 BLB1  BLB1 BLB1 BLB BLB1 BLB1  BL1 BL1 BL BL1 BL1} \
    -dummies {D E}

ring cm_pring -tap ptap -net VSS -encloses {cm_n0 cm_n1}
ring cm_nring -tap ntap -net VDD -encloses {cm_p0 cm_p1}
