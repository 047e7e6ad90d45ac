* Compact cross-coupled n pair split unit by unit, each node one bar, in a p-tap ring
* Each drain is the other device's gate. Every unit is its own piece with a
* dummy at each end, whose gate is on VSS and whose diffusions are on the
* piece's source, P for the outer pieces of A and Q for the inner pieces of B.
.subckt example_joined_split X XB P Q VSS
XA X XB P VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 m=4
XB XB X Q VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 m=4
XDA P VSS P VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 m=4
XDB Q VSS Q VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 m=4
.ends
