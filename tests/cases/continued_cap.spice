* A capacitor card continued on a second line
.subckt sense_amp BL BLB SAE OUT OUTB VDD VSS
C0 SAE
+ VSS 5e-16
.ends
