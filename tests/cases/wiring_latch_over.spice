* Latch node X 0.01 fF past its 4 fF budget, written in upper case
.subckt sense_amp BL BLB SAE OUT OUTB VDD VSS
C0 X VSS 3.01f
C1 X XB 1f
C2 XB VSS 1f
C3 p VSS 1f
C4 q VSS 1f
C5 tail VSS 1f
.ends
