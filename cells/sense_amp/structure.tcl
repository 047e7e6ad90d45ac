# Rows and rings of sense_amp

# Matched rows
row sa_input -pattern DAABBBBAAD -gates {D TAIL1 A BL B BLB} \
    -sd {TAIL1 TAIL1 DI TAIL1 DIB TAIL1 DIB TAIL1 DI TAIL1 TAIL1} -dummies D

row sa_nlatch -pattern DAABBBBAAD -gates {D VSS A XB B X} \
    -sd {VSS VSS X VSS XB VSS XB VSS X VSS VSS} -dummies D

row sa_pmos -pattern DPQQPRSSRRSSRPQQPD -gates {D VDD P DI Q XB R DIB S X} \
    -sd {VDD  VDD NX X NX  VDD NXB XB NXB  VDD NXB XB NXB  VDD NX X NX  VDD VDD} -dummies D

# Single devices, drain on the side away from the axis
row sa_footer -pattern A -gates {A SAE} -sd {TAIL1 VSS}
row sa_enable_n -pattern A -gates {A SAE} -sd {SAEB VSS}
row sa_enable_p -pattern A -gates {A SAE} -sd {SAEB VDD}
row sa_reset_x -pattern A -gates {A SAEB} -sd {X VSS}
row sa_reset_xb -pattern A -gates {A SAEB} -sd {VSS XB}
row sa_precharge_di -pattern A -gates {A SAE} -sd {DI VDD}
row sa_precharge_dib -pattern A -gates {A SAE} -sd {VDD DIB}
row sa_buf1_n -pattern A -gates {A X} -sd {XN VSS}
row sa_buf2_n -pattern A -gates {A XN} -sd {OUT VSS}
row sa_buf3_n -pattern A -gates {A XB} -sd {VSS XBN}
row sa_buf4_n -pattern A -gates {A XBN} -sd {VSS OUTB}
row sa_buf1_p -pattern A -gates {A X} -sd {XN VDD}
row sa_buf2_p -pattern A -gates {A XN} -sd {OUT VDD}
row sa_buf3_p -pattern A -gates {A XB} -sd {VDD XBN}
row sa_buf4_p -pattern A -gates {A XBN} -sd {VDD OUTB}

# Rings
ring sa_pring -tap ptap -net VSS -encloses {
    sa_footer sa_enable_n sa_input sa_nlatch sa_reset_x sa_reset_xb
    sa_buf1_n sa_buf2_n sa_buf3_n sa_buf4_n
}
ring sa_nring -tap ntap -net VDD -encloses {
    sa_pmos sa_enable_p sa_precharge_di sa_precharge_dib
    sa_buf1_p sa_buf2_p sa_buf3_p sa_buf4_p
}
