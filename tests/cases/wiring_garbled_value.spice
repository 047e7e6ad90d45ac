* A capacitor whose value is not a number
.subckt sense_amp BL BLB SAE OUT OUTB VDD VSS
C0 x VSS 1f
C1 xb VSS 1..5f
.ends
