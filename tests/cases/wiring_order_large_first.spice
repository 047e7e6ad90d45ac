* Two nodes, the larger wiring listed first
.subckt sense_amp BL BLB SAE OUT OUTB VDD VSS
C0 alpha VSS 2f
C1 beta VSS 1f
.ends
