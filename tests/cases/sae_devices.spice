* Transistors with gates on SAE, for the gate capacitance test
.subckt sense_amp BL BLB SAE OUT OUTB VDD VSS
X0 TAIL1 SAE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
X1 DI SAE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
X2 DI BL TAIL1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35
+ ad=0.5
C0 SAE VSS 1f
C1 SAE DI 2.5e-16
C2 BL VSS 3e-16
.ends
