* Split n pair in a p-tap ring
* The strip is broken at each A/B boundary. The two A pieces and their four
* dummies sit on SA, the B piece and its two dummies on SB, and every dummy
* has its gate on VSS.
.subckt example_nsplit GA GB DA DB SA SB VSS
XA DA GA SA VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.2 m=4
XB DB GB SB VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.2 m=4
XDA SA VSS SA VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.2 m=4
XDB SB VSS SB VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.2 m=2
.ends
