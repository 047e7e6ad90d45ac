* A transistor card without its source perimeter
.subckt sense_amp BL BLB SAE OUT OUTB VDD VSS
X0 n1 SAE n2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.2 w=1 l=0.15
.ends
