* A capacitor whose value is not a number
.subckt sense_amp BL BLB SAE OUT OUTB VDD VSS
C0 SAE VSS one
.ends
