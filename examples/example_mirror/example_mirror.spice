* Diode-connected n mirror of ratio 1:2 in a p-tap ring
* One two-finger unit of the reference between two of the output. The end
* dummies lie wholly on VSS.
.subckt example_mirror IREF IOUT VSS
XA IREF IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 m=2
XB IOUT IREF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 m=4
.ends
