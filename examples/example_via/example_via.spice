* Via stacks lifting a transistor's drain and gate to metal 3
.subckt example_via D G VSS
XM D G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
.ends
