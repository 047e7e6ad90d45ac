* One coupling capacitor between x and xb, and one to ground on each
.subckt sense_amp BL BLB SAE OUT OUTB VDD VSS
C0 x xb 1f
C1 x VSS 0.5f
C2 xb VSS 0.25f
.ends
