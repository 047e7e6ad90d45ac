* A capacitor card without a value
.subckt sense_amp BL BLB SAE OUT OUTB VDD VSS
C0 x VSS 1f
C1 xb VSS
.ends
