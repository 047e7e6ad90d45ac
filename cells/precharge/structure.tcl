# Rows and rings of precharge

row pc_pair -pattern DAABBBBAAD -gates {D VDD A PRE_B B PRE_B} \
    -sd {VDD VDD BL VDD BLB VDD BLB VDD BL VDD VDD} -dummies D

# Equaliser, one row on each side of the pair
row pc_equaliser_left -pattern EE -gates {E PRE_B} -sd {BL BLB BL}
row pc_equaliser_right -pattern EE -gates {E PRE_B} -sd {BLB BL BLB}

ring pc_ring -tap ntap -net VDD -encloses {pc_pair pc_equaliser_left pc_equaliser_right}
