* Compact ABBA n pair drawn as its own mirror image in a p-tap ring
* Four fingers of each device and one dummy at each end. The dummies have their
* gate on VSS and both diffusions on S.
.subckt example_mirrored_pair GA GB DA DB S VSS
XA DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=4
XB DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=4
XD S VSS S VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 m=2
.ends
