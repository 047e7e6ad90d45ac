* One NMOS from n1 to n2 and one PMOS with its drain on n3
.subckt sense_amp BL BLB SAE OUT OUTB VDD VSS
X0 n1 SAE n2 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.2 ps=1.9 w=1 l=0.15
X1 n3 SAE VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.4 pd=2.8
+ as=0.3 ps=2.2 w=1 l=0.35
C0 n1 VSS 1f
.ends
