* Every budgeted node but tail
.subckt sense_amp BL BLB SAE OUT OUTB VDD VSS
C0 x VSS 1f
C1 xb VSS 1f
C2 p VSS 1f
C3 q VSS 1f
C4 tail1 VSS 1f
.ends
