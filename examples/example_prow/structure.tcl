# Rows and rings of example_prow

row example_prow_row -pattern DPPD|DQQD -gates {D VDD P PB Q QB} \
    -sd {VDD VDD X VDD VDD  VDD VDD Y VDD VDD} -dummies D

ring example_prow_ring -tap ntap -net VDD -encloses example_prow_row
