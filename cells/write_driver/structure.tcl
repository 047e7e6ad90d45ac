# Rows and rings of write_driver

# Data pair, sources and dummies on VSS
row wd_data -pattern DAABBBBAAD -gates {D VSS A DIN_B B DIN} \
    -sd {VSS VSS MID VSS MIDB VSS MIDB VSS MID VSS VSS} -dummies D

# Enable devices, bitline diffusions between the gates of each unit
row wd_enable -pattern AA|BBBB|AA -gates {A WE B WE} \
    -sd {MID BL MID  MIDB BLB MIDB BLB MIDB  MID BL MID}

ring wd_ring -tap ptap -net VSS -encloses {wd_data wd_enable}
