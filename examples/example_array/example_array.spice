* Common-centroid 2 x 4 array of two n devices in a p-tap ring
* Each row holds two two-finger units of each device and a dummy at each end,
* with its gate on VSS and both diffusions on S. The dummy rows above and
* below lie wholly on VSS.
.subckt example_array GA GB DA DB S VSS
XA DA GA S VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 m=8
XB DB GB S VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 m=8
XD S VSS S VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 m=4
.ends
