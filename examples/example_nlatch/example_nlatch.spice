* Cross-coupled n pair in a p-tap ring
* Each drain is the other device's gate. The end dummies lie wholly on VSS.
.subckt example_nlatch OUT OUTB VSS
XA OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 m=4
XB OUTB OUT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 m=4
.ends
