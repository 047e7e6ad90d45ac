* Latch node x 0.01 fF past its 4 fF budget and tail 0.01 fF past its 3 fF budget
.subckt sense_amp BL BLB SAE OUT OUTB VDD VSS
C0 x VSS 4.01f
C1 xb VSS 1f
C2 p VSS 1f
C3 q VSS 1f
C4 tail VSS 3.01f
.ends
