* A transistor card without its gate length
.subckt sense_amp BL BLB SAE OUT OUTB VDD VSS
X0 TAIL1 SAE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2
.ends
