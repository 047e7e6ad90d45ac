# Rows and rings of sense_amp

# Matched rows
row sa_input -pattern DAABBBBAAD -gates {D VSS A BL B BLB} \
    -sd {TAIL TAIL P TAIL Q TAIL Q TAIL P TAIL TAIL} -dummies D

row sa_nlatch -pattern DAAD|DBBD|DBBD|DAAD -gates {D VSS A XB B X} \
    -sd {P P X P P  Q Q XB Q Q  Q Q XB Q Q  P P X P P} -dummies D

# Rows of single devices and the PMOS strip
row sa_footer -pattern FF -gates {F SAE} -sd {VSS TAIL VSS}
row sa_inv_n_x -pattern I -gates {I X} -sd {VSS OUT}
row sa_inv_n_xb -pattern I -gates {I XB} -sd {OUTB VSS}
row sa_strip -pattern RAEBS -gates {R SAE A XB E SAE B X S SAE} -sd {X VDD X XB VDD XB}
row sa_keeper_x -pattern K -gates {K OUT} -sd {X VDD}
row sa_keeper_xb -pattern K -gates {K OUTB} -sd {VDD XB}
row sa_inv_p_x -pattern I -gates {I X} -sd {OUT VDD}
row sa_inv_p_xb -pattern I -gates {I XB} -sd {VDD OUTB}
row sa_reset_p -pattern R -gates {R SAE} -sd {VDD P}
row sa_reset_q -pattern R -gates {R SAE} -sd {Q VDD}

# Rings
ring sa_pring -tap ptap -net VSS -encloses {sa_footer sa_input sa_nlatch}
ring sa_nring -tap ntap -net VDD -encloses {sa_strip sa_keeper_x sa_keeper_xb sa_inv_p_x sa_inv_p_xb sa_reset_p sa_reset_q}
