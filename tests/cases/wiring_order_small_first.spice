* Two nodes, the smaller wiring listed first
.subckt sense_amp BL BLB SAE OUT OUTB VDD VSS
C0 alpha VSS 1f
C1 beta VSS 2f
.ends
